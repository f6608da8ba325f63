# NMOS array with Metal2 straps one grid step narrower than M2.a
cell = "nmos_narrow_strap"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.195
