# Long gates with separate sources: each dummy's Metal1 is wider than the M1.f width both ways
cell = "pmos_long_gates"
primitive = "mos_array"

[mos_array]
device = "pmos"
finger_width = 10.0
length = 10.0
pattern = "AABB"
dummies = 1
sources = "separate"
strap_width = 1.0
