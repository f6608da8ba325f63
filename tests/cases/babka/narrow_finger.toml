# NMOS array with fingers one grid step narrower than a contact with its Activ enclosure
cell = "nmos_narrow_finger"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 0.295
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
