# Reference case, pmos_joined
cell = "pmos_joined"
primitive = "mos_array"

[mos_array]
device = "pmos"
finger_width = 0.5
length = 0.15
pattern = "BBAACCAA"
dummies = 0
sources = "joined"
strap_width = 0.5
