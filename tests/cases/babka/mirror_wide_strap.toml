# mirror_small with straps of 6 um, which push the body tie past the latch-up distance
cell = "mirror_wide_strap"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 1
ref_units = 2
dummies = 1
strap_width = 6
