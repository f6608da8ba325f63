# Capacitor 1 has 3 units for 2 columns
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 4.0
units = [3, 4]
pattern = "1221"
dummies = 1

