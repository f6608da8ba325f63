# NMOS array with a key the mos_array table does not have
cell = "nmos_unknown_key"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
gate_spacing = 0.2
