# pair_joined_small with unit fingers one below the largest TOML integer
cell = "pair_near_largest_unit_fingers"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 1.0
length = 0.13
unit_fingers = 9223372036854775806
groups = 1
dummies = 1
sources = "joined"
strap_width = 0.5
