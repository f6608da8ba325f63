# Reference case, pmos_separate
cell = "pmos_separate"
primitive = "mos_array"

[mos_array]
device = "pmos"
finger_width = 2
length = 0.5
pattern = "AABBBBAA"
dummies = 2
sources = "separate"
strap_width = 0.5
