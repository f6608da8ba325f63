# mirror_small with a ratio at the largest TOML integer
cell = "mirror_largest_ratio"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 9223372036854775807
ref_units = 2
dummies = 1
strap_width = 0.5
