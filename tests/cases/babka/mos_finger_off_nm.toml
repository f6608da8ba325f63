# nmos_array_small with fingers 1.0001 um wide, a tenth of a nanometre off the grid
cell = "mos_finger_off_nm"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0001
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
