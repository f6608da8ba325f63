# pair_joined_small with 100000000 groups
cell = "pair_huge_groups"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 1.0
length = 0.13
unit_fingers = 2
groups = 100000000
dummies = 1
sources = "joined"
strap_width = 0.5
