# Two rows of long-gate devices whose dummies draw wide Metal1, one above the other
cell = "wide_metal_rows"
ports = ["vss", "da", "ga", "db", "gb"]

[[instance]]
name = "low"
row = 0
column = 0
[instance.mos_array]
device = "nmos"
finger_width = 10.0
length = 10.0
pattern = "AA"
dummies = 1
sources = "joined"
strap_width = 1.0

[[instance]]
name = "high"
row = 1
column = 0
orientation = "MX"
[instance.mos_array]
device = "nmos"
finger_width = 10.0
length = 10.0
pattern = "AA"
dummies = 1
sources = "joined"
strap_width = 1.0

[[net]]
name = "vss"
pins = ["low.s", "low.b", "high.s", "high.b"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }
width = 1.0

[[net]]
name = "da"
pins = ["low.da"]
trunk = { metal = "Metal3", column_gap = 1, track = 0 }

[[net]]
name = "ga"
pins = ["low.ga"]
trunk = { metal = "Metal3", column_gap = 1, track = 1 }

[[net]]
name = "db"
pins = ["high.da"]
trunk = { metal = "Metal3", column_gap = 1, track = 2 }

[[net]]
name = "gb"
pins = ["high.ga"]
trunk = { metal = "Metal3", column_gap = 1, track = 3 }
