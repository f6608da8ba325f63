# Mirror with a key the mirror table does not have
cell = "mirror_unknown_key"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 1
ref_units = 2
dummies = 1
strap_width = 0.5
gain = 2
