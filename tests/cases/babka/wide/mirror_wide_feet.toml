# A PMOS mirror of long gates whose feet and dummies are wide Metal1
cell = "mirror_wide_feet"
primitive = "mirror"

[mirror]
device = "pmos"
finger_width = 3.0
length = 12.0
ratio = 1
ref_units = 1
dummies = 1
strap_width = 3.0
