# Two capacitors of one 400 x 15 um unit each, above the MIM.g area
cell = "cap_wide_unit"
primitive = "capacitors"

[capacitors]
unit_width = 400
unit_height = 15
units = [1, 1]
pattern = "12"
dummies = 0
