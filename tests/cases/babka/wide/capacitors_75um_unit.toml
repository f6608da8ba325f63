# The largest MIM unit, two of them; its bottom plate's Metal4 is wider than Slt.c allows unslit
cell = "capacitors_75um_unit"
primitive = "capacitors"

[capacitors]
unit_width = 75.0
unit_height = 75.0
units = [1, 1]
pattern = "12"
dummies = 0
