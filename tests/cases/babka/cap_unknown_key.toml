# Capacitor array with a key the table does not have
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 4.0
units = [2, 2]
pattern = "1221"
dummies = 1
spacing = 2.0
