# An instance in column 999, whose trunk lies in the last column gap, 1000
cell = "last_gap_bound"
ports = ["d1", "d2", "g", "s", "b"]

[[instance]]
name = "left"
row = 0
column = 0
[instance.mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AA"
dummies = 1
sources = "joined"
strap_width = 0.5

[[instance]]
name = "right"
row = 0
column = 999
[instance.mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AA"
dummies = 1
sources = "joined"
strap_width = 0.5

[[net]]
name = "d1"
pins = ["left.da"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }

[[net]]
name = "d2"
pins = ["right.da"]
trunk = { metal = "Metal3", column_gap = 1000, track = 0 }

[[net]]
name = "g"
pins = ["left.ga", "right.ga"]
trunk = { metal = "Metal3", column_gap = 1, track = 0 }

[[net]]
name = "s"
pins = ["left.s", "right.s"]
trunk = { metal = "Metal3", column_gap = 1, track = 1 }

[[net]]
name = "b"
pins = ["left.b", "right.b"]
trunk = { metal = "Metal3", column_gap = 1, track = 2 }
