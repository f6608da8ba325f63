# nmos_array_small with straps 1e6 um wide, which push the body tie away from the fingers
cell = "mos_huge_strap"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 1e6
