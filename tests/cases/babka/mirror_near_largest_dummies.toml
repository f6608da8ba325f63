# mirror_small with dummies one below the largest TOML integer
cell = "mirror_near_largest_dummies"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 1
ref_units = 2
dummies = 9223372036854775806
strap_width = 0.5
