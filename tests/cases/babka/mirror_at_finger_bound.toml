# mirror_small with a row of exactly 1000 fingers, at the bound
cell = "mirror_at_finger_bound"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 49
ref_units = 10
dummies = 0
strap_width = 0.5
