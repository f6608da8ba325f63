# NMOS array whose first two fingers share a drain but belong to A and B
cell = "nmos_split_drain"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "ABBA"
dummies = 1
sources = "joined"
strap_width = 0.5
