# Capacitor 2 fills twice the rows of capacitor 1
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 4.0
units = [2, 4]
pattern = "1221"
dummies = 1

