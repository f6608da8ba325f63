# A net joining a drain strap and the body tie, whose via stacks come closer than the cut spacing
cell = "same_net_notch"
ports = ["d", "g", "s"]

[[instance]]
name = "m"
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

[[net]]
name = "d"
pins = ["m.da", "m.b"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }

[[net]]
name = "g"
pins = ["m.ga"]
trunk = { metal = "Metal3", column_gap = 1, track = 0 }

[[net]]
name = "s"
pins = ["m.s"]
trunk = { metal = "Metal3", column_gap = 1, track = 1 }
