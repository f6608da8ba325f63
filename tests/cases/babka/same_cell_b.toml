# PMOS array with the cell name of same_cell_a.toml
cell = "same_cell"
primitive = "mos_array"

[mos_array]
device = "pmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
