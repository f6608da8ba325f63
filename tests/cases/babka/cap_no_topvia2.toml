# Unit too narrow for a TopVia2 on its top plate
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 1.775
unit_height = 4.0
units = [2, 2]
pattern = "1221"
dummies = 1

