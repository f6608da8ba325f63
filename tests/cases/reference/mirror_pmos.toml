# Reference case, mirror_pmos
cell = "mirror_pmos"
primitive = "mirror"

[mirror]
device = "pmos"
finger_width = 1.5
length = 0.5
ratio = 3
ref_units = 1
dummies = 0
strap_width = 0.5
