# Reference case, misspelt pair key
cell = "pair_separate"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 2.5
length = 0.13
unit_fingers = 2
grups = 2
dummies = 2
sources = "separate"
strap_width = 1.0
