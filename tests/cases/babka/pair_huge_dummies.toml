# pair_joined_small with 100000000 dummies
cell = "pair_huge_dummies"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 1.0
length = 0.13
unit_fingers = 2
groups = 1
dummies = 100000000
sources = "joined"
strap_width = 0.5
