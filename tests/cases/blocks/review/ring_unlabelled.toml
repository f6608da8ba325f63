# A surrounding ring on net b with no label pin
cell = "ring_unlabelled"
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
column = 1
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
trunk = { metal = "Metal3", column_gap = 2, track = 0 }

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
pins = ["left.b", "right.b", "ring.vss"]
trunk = { metal = "Metal3", column_gap = 1, track = 2 }

[[instance]]
name = "ring"
surround = true
[instance.ring]
kind = "substrate"
width = 0.5
