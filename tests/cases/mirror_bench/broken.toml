cell = "mirror_medium"
primitive = "mirror"

[mirror
device = "pmos"
finger_width = 2.0
length = 0.5
ratio = 2
ref_units = 1
dummies = 2
strap_width = 0.5
