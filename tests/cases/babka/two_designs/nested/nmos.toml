# NMOS array one folder down, which a build of two_designs must not read
cell = "two_designs_nested"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
