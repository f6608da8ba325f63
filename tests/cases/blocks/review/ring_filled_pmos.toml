# A filled n-well ring round two PMOS arrays whose wells are on net b, not vdd
cell = "ring_filled_pmos"
ports = ["d1", "d2", "g", "s", "b", "vdd"]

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
column = 1
[instance.mos_array]
device = "pmos"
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
pins = ["left.b", "right.b"]
trunk = { metal = "Metal3", column_gap = 1, track = 2 }

[[instance]]
name = "ring"
surround = true
[instance.ring]
kind = "nwell"
width = 0.5
well = "filled"

[[net]]
name = "vdd"
pins = ["ring.vdd"]
trunk = { metal = "Metal3", column_gap = 2, track = 1 }
