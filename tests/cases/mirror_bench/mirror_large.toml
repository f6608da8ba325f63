cell = "mirror_large"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 2.0
length = 0.5
ratio = 4
ref_units = 2
dummies = 2
strap_width = 1.0
