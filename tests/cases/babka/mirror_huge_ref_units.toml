# mirror_small with 100000000 reference units
cell = "mirror_huge_ref_units"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 1
ref_units = 100000000
dummies = 1
strap_width = 0.5
