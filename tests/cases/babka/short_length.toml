# NMOS array with a gate one grid step shorter than Gat.a1
cell = "nmos_short"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.125
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
