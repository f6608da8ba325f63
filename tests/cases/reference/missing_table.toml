# Reference case, missing table
cell = "nmos_separate"
primitive = "mos_array"

[mosarray]
device = "nmos"
finger_width = 2.0
length = 0.25
pattern = "AABBAABB"
dummies = 2
sources = "separate"
strap_width = 0.5
