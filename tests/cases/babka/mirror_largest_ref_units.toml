# mirror_small with reference units at the largest TOML integer
cell = "mirror_largest_ref_units"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 1
ref_units = 9223372036854775807
dummies = 1
strap_width = 0.5
