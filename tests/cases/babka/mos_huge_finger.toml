# nmos_array_small with fingers 1e9 um wide, the value the review of the MOS array used
cell = "mos_huge_finger"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1e9
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
