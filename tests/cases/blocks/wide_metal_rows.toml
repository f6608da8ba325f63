# Two rows of long gates on deep straps, whose feet are wide Metal1, one above the other
cell = "wide_metal_rows"
ports = ["vss", "da", "ga", "db", "gb"]

[[instance]]
name = "low"
row = 0
column = 0
[instance.mos_array]
device = "nmos"
finger_width = 4.0
length = 12.0
pattern = "AABB"
dummies = 1
sources = "separate"
strap_width = 2.5

[[instance]]
name = "high"
row = 1
column = 0
orientation = "MX"
[instance.mos_array]
device = "nmos"
finger_width = 4.0
length = 12.0
pattern = "AABB"
dummies = 1
sources = "separate"
strap_width = 2.5

[[net]]
name = "vss"
pins = ["low.sa", "low.sb", "low.b", "high.sa", "high.sb", "high.b"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }
width = 1.0

[[net]]
name = "da"
pins = ["low.da", "high.da"]
trunk = { metal = "Metal3", column_gap = 1, track = 0 }

[[net]]
name = "ga"
pins = ["low.ga", "high.ga"]
trunk = { metal = "Metal3", column_gap = 1, track = 1 }

[[net]]
name = "db"
pins = ["low.db", "high.db"]
trunk = { metal = "Metal3", column_gap = 1, track = 2 }

[[net]]
name = "gb"
pins = ["low.gb", "high.gb"]
trunk = { metal = "Metal3", column_gap = 1, track = 3 }
