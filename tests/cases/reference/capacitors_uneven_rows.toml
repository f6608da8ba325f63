# Reference case, uneven rows
cell = "capacitors_dummies"
primitive = "capacitors"

[capacitors]
unit_width = 5.0
unit_height = 5.0
units = [4, 6]
pattern = "1221"
dummies = 1
