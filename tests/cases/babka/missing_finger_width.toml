# NMOS array without a finger width
cell = "nmos_no_width"
primitive = "mos_array"

[mos_array]
device = "nmos"
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
