# Reference case, garbled pattern
cell = "capacitors_dummies"
primitive = "capacitors"

[capacitors]
unit_width = 5.0
unit_height = 5.0
units = [4, 4]
pattern = "12-21"
dummies = 1
