# Pair with a gate one grid step shorter than Gat.a1
cell = "pair_short_length"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 1.0
length = 0.125
unit_fingers = 2
groups = 1
dummies = 1
sources = "joined"
strap_width = 0.5
