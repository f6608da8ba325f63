# NMOS array whose fingers reach past the latch-up distance from the body tie
cell = "nmos_tall_fingers"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 16.7
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
