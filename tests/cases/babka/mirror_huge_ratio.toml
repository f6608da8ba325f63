# mirror_small with a ratio of 100000000
cell = "mirror_huge_ratio"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 100000000
ref_units = 2
dummies = 1
strap_width = 0.5
