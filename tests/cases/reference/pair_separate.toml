# Reference case, pair_separate
cell = "pair_separate"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 2.5
length = 0.13
unit_fingers = 2
groups = 2
dummies = 2
sources = "separate"
strap_width = 1.0
