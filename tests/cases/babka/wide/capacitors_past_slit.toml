# Units whose Metal4 exit is 5 nm wider than Slt.c allows without a slit
cell = "capacitors_past_slit"
primitive = "capacitors"

[capacitors]
unit_width = 28.805
unit_height = 20.0
units = [1, 1]
pattern = "12"
dummies = 0
