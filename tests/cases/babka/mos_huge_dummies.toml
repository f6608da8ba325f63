# nmos_array_small with 100000000 dummies
cell = "mos_huge_dummies"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 100000000
sources = "joined"
strap_width = 0.5
