# Design file for cell_name_clash: nmos_array_small under the cell name clash_ring
# NMOS array, small
cell = "clash_ring"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
