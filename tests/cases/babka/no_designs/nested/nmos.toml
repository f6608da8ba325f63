# NMOS array one folder down, which a build of no_designs must not read
cell = "no_designs_nested"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
