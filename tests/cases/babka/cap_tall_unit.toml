# Two capacitors of one 15 x 400 um unit each, above the MIM.g area
cell = "cap_tall_unit"
primitive = "capacitors"

[capacitors]
unit_width = 15
unit_height = 400
units = [1, 1]
pattern = "12"
dummies = 0
