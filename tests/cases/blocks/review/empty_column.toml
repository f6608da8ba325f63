# PMOS arrays on two well nets in columns 0 and 2, with column 1 empty and no trunk between them
cell = "empty_column"
ports = ["b1", "ga1", "da1", "s1", "b2", "ga2", "da2", "s2"]

[[instance]]
name = "left"
row = 0
column = 0
[instance.mos_array]
device = "pmos"
finger_width = 1.0
length = 0.13
pattern = "AA"
dummies = 1
sources = "joined"
strap_width = 0.5

[[instance]]
name = "right"
row = 0
column = 2
[instance.mos_array]
device = "pmos"
finger_width = 1.0
length = 0.13
pattern = "AA"
dummies = 1
sources = "joined"
strap_width = 0.5

[[net]]
name = "b1"
pins = ["left.b"]
trunk = { metal = "Metal1", column_gap = 0, track = 0 }

[[net]]
name = "ga1"
pins = ["left.ga"]
trunk = { metal = "Metal3", column_gap = 0, track = 1 }

[[net]]
name = "da1"
pins = ["left.da"]
trunk = { metal = "Metal3", column_gap = 0, track = 2 }

[[net]]
name = "s1"
pins = ["left.s"]
trunk = { metal = "Metal3", column_gap = 0, track = 3 }

[[net]]
name = "b2"
pins = ["right.b"]
trunk = { metal = "Metal1", column_gap = 3, track = 0 }

[[net]]
name = "ga2"
pins = ["right.ga"]
trunk = { metal = "Metal3", column_gap = 3, track = 1 }

[[net]]
name = "da2"
pins = ["right.da"]
trunk = { metal = "Metal3", column_gap = 3, track = 2 }

[[net]]
name = "s2"
pins = ["right.s"]
trunk = { metal = "Metal3", column_gap = 3, track = 3 }

