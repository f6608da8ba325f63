# Reference case, capacitors_no_dummies
cell = "capacitors_no_dummies"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 6.0
units = [2, 4]
pattern = "122"
dummies = 0
