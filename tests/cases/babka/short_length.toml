# NMOS array with a gate shorter than Gat.a1
cell = "nmos_short"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.10
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
