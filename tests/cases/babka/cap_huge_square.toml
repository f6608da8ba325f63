# capacitors_small with a unit of 1e9 x 1e9 um
cell = "cap_huge_square"
primitive = "capacitors"

[capacitors]
unit_width = 1e9
unit_height = 1e9
units = [2, 2]
pattern = "1221"
dummies = 1
