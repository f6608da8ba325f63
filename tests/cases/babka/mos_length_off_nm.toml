# nmos_array_small with a gate length a tenth of a nanometre off the grid
cell = "mos_length_off_nm"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.5001
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
