# NMOS array asking for a kit Babka does not know
cell = "nmos_wrong_kit"
kit = "nokit"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
