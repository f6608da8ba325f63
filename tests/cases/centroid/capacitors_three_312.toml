# Three capacitors of one unit each, in the column order 312
cell = "capacitors_three_312"
primitive = "capacitors"

[capacitors]
unit_width = 2.0
unit_height = 2.0
units = [1, 1, 1]
pattern = "312"
dummies = 0
