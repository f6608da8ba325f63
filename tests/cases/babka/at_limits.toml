# NMOS array with every parameter exactly at its kit rule
cell = "nmos_at_limits"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 0.3
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.2
