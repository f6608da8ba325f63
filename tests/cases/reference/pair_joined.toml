# Reference case, pair_joined
cell = "pair_joined"
primitive = "pair"

[pair]
device = "pmos"
finger_width = 1.0
length = 0.13
unit_fingers = 4
groups = 3
dummies = 1
sources = "joined"
strap_width = 0.5
