# Reference case, text length
cell = "nmos_separate"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 2.0
length = "0.25u"
pattern = "AABBAABB"
dummies = 2
sources = "separate"
strap_width = 0.5
