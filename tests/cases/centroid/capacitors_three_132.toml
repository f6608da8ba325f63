# Three capacitors of one unit each, in the column order 132
cell = "capacitors_three_132"
primitive = "capacitors"

[capacitors]
unit_width = 2.0
unit_height = 2.0
units = [1, 1, 1]
pattern = "132"
dummies = 0
