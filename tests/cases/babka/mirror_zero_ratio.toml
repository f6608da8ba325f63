# Mirror whose output device has no fingers
cell = "mirror_zero_ratio"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 0
ref_units = 2
dummies = 1
strap_width = 0.5
