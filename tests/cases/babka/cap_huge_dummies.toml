# capacitors_small with 100000000 dummy rings
cell = "cap_huge_dummies"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 4.0
units = [2, 2]
pattern = "1221"
dummies = 100000000
