# NMOS array whose third line holds a Latin-1 byte
cell = "nmos_not_utf8"
# résumé of the array
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
