# Capacitor array without its dummies key
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 4.0
units = [2, 2]
pattern = "1221"
