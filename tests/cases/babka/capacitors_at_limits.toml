# Three capacitors of the smallest unit that holds a TopVia2, in two dummy rings
cell = "capacitors_at_limits"
primitive = "capacitors"

[capacitors]
unit_width = 1.78
unit_height = 1.78
units = [3, 6, 3]
pattern = "2132"
dummies = 2
