# Pair drawn as a MOS array of interleaved AABB units, sizes of pair_separate_large
cell = "pair_interleaved"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 2.5
length = 0.13
pattern = "AABBAABBAABBAABBAABBAABBAABBAABB"
dummies = 2
sources = "separate"
strap_width = 1.0
