# Two capacitors of flat units with no dummy ring
cell = "capacitors_bare"
primitive = "capacitors"

[capacitors]
unit_width = 6.0
unit_height = 3.0
units = [2, 2]
pattern = "12"
dummies = 0
