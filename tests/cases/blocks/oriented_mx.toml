# The stacked arrays with the lower one mirrored upside down
cell = "oriented_mx"
ports = ["d1", "d2", "g", "s", "b"]

[[instance]]
name = "lower"
row = 0
column = 0
orientation = "MX"
[instance.mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AA"
dummies = 1
sources = "joined"
strap_width = 0.5

[[instance]]
name = "upper"
row = 1
column = 0
[instance.mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AA"
dummies = 1
sources = "joined"
strap_width = 0.5

[[net]]
name = "b"
pins = ["lower.b", "upper.b"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }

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
