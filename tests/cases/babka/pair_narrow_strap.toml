# Pair with Metal2 straps one grid step narrower than M2.a
cell = "pair_narrow_strap"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 1.0
length = 0.13
unit_fingers = 2
groups = 1
dummies = 1
sources = "separate"
strap_width = 0.195
