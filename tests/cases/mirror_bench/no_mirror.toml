cell = "mirror_minimum"
primitive = "mirror"

[mos]
device = "pmos"
finger_width = 0.3
length = 0.13
ratio = 1
ref_units = 2
dummies = 0
strap_width = 0.2
