# PMOS array, first of the folder two_designs
cell = "two_designs_pmos"
primitive = "mos_array"

[mos_array]
device = "pmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
