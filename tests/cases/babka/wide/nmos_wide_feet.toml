# Long gates over four deep tracks: the straps' feet are wider than the M1.f width both ways
cell = "nmos_wide_feet"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 4.0
length = 12.0
pattern = "AABB"
dummies = 1
sources = "separate"
strap_width = 2.5
