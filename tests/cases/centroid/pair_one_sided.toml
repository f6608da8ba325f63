# Pair drawn as a MOS array with all A fingers on one side, sizes of pair_separate_large
cell = "pair_one_sided"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 2.5
length = 0.13
pattern = "AAAAAAAAAAAAAAAABBBBBBBBBBBBBBBB"
dummies = 2
sources = "separate"
strap_width = 1.0
