# Pattern without capacitor 2
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 4.0
units = [2, 2]
pattern = "1111"
dummies = 1

