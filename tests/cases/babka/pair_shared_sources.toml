# Pair with a source form that is neither joined nor separate
cell = "pair_shared_sources"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 1.0
length = 0.13
unit_fingers = 2
groups = 1
dummies = 1
sources = "shared"
strap_width = 0.5
