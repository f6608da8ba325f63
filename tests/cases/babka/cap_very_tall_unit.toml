# capacitors_small with a unit height of 1500 um
cell = "cap_very_tall_unit"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 1500
units = [2, 2]
pattern = "1221"
dummies = 1
