cell = "capacitors_large"
primitive = "capacitors"

[capacitors]
unit_width = 8.0
unit_height = 8.0
units = [8]
pattern = "1111"
dummies = 1
