# PMOS arrays on two well nets in rows 0 and 2, with row 1 empty
cell = "empty_row"
ports = ["d1", "d2", "g", "s", "b", "b2"]

[[instance]]
name = "lower"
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
name = "upper"
row = 2
column = 0
[instance.mos_array]
device = "pmos"
finger_width = 1.0
length = 0.13
pattern = "AA"
dummies = 1
sources = "joined"
strap_width = 0.5

[[net]]
name = "b"
pins = ["lower.b"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }

[[net]]
name = "b2"
pins = ["upper.b"]
trunk = { metal = "Metal3", column_gap = 0, track = 2 }

[[net]]
name = "g"
pins = ["lower.ga", "upper.ga"]
trunk = { metal = "Metal3", column_gap = 0, track = 1 }

[[net]]
name = "d1"
pins = ["lower.da"]
trunk = { metal = "Metal3", column_gap = 1, track = 0 }

[[net]]
name = "s"
pins = ["lower.s", "upper.s"]
trunk = { metal = "Metal3", column_gap = 1, track = 1 }

[[net]]
name = "d2"
pins = ["upper.da"]
trunk = { metal = "Metal3", column_gap = 1, track = 2 }
