# capacitors_small with a unit width a tenth of a nanometre off the grid
cell = "cap_width_off_nm"
primitive = "capacitors"

[capacitors]
unit_width = 4.0001
unit_height = 4.0
units = [2, 2]
pattern = "1221"
dummies = 1
