# capacitors_small with units of 100000000 each
cell = "cap_huge_units"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 4.0
units = [100000000, 100000000]
pattern = "1221"
dummies = 1
