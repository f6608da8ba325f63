# mirror_small with a row of 1002 fingers, two past the bound
cell = "mirror_past_finger_bound"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 49
ref_units = 10
dummies = 1
strap_width = 0.5
