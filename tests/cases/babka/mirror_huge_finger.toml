# mirror_small with a finger width of 1e9 um
cell = "mirror_huge_finger"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1e9
length = 0.5
ratio = 1
ref_units = 2
dummies = 1
strap_width = 0.5
