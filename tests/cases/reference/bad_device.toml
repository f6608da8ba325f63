# Reference case, bad device
cell = "nmos_separate"
primitive = "mos_array"

[mos_array]
device = "npn"
finger_width = 2.0
length = 0.25
pattern = "AABBAABB"
dummies = 2
sources = "separate"
strap_width = 0.5
