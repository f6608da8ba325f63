# mirror_small with 100000000 dummies
cell = "mirror_huge_dummies"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 1
ref_units = 2
dummies = 100000000
strap_width = 0.5
