# NMOS array whose primitive name is misspelt
cell = "nmos_misspelt"
primitive = "mosarray"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
