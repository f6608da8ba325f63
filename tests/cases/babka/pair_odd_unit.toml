# Pair whose units have an odd number of fingers, so two units would share a drain
cell = "pair_odd_unit"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 1.0
length = 0.13
unit_fingers = 3
groups = 1
dummies = 1
sources = "joined"
strap_width = 0.5
