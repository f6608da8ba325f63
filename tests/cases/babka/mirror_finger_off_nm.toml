# mirror_small with a finger width a tenth of a nanometre off the grid
cell = "mirror_finger_off_nm"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0001
length = 0.5
ratio = 1
ref_units = 2
dummies = 1
strap_width = 0.5
