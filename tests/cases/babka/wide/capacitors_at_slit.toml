# Units whose Metal4 exit is exactly as wide as Slt.c allows without a slit
cell = "capacitors_at_slit"
primitive = "capacitors"

[capacitors]
unit_width = 28.8
unit_height = 20.0
units = [1, 1]
pattern = "12"
dummies = 0
