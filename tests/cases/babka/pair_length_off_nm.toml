# pair_joined_small with a gate length a tenth of a nanometre off the grid
cell = "pair_length_off_nm"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 1.0
length = 0.5001
unit_fingers = 2
groups = 1
dummies = 1
sources = "joined"
strap_width = 0.5
