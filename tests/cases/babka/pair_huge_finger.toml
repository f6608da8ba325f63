# pair_joined_small with a finger width of 1e9 um
cell = "pair_huge_finger"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 1e9
length = 0.13
unit_fingers = 2
groups = 1
dummies = 1
sources = "joined"
strap_width = 0.5
