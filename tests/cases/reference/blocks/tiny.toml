# Reference case, a biased load with a design-file instance
cell = "tiny"
ports = ["vdd", "vss", "ibias", "out"]

[[instance]]
name = "bias"
row = 0
column = 0
[instance.mirror]
device = "nmos"
finger_width = 1.0
length = 0.5
ratio = 2
ref_units = 1
dummies = 1
strap_width = 0.5

[[instance]]
name = "chain"
row = 1
column = 0
[instance.resistors]
segment_width = 0.5
segment_length = 4.0
segments = [2, 1]
pattern = "121"
connection = "series"
dummies = 1

[[instance]]
name = "array"
row = 2
column = 0
design = "../nmos_joined.toml"

[[instance]]
name = "ring"
surround = true
[instance.ring]
kind = "substrate"
width = 0.5

[[net]]
name = "vss"
pins = ["ring.vss", "bias.s", "bias.b", "chain.sub", "array.s", "array.b"]
label_pins = ["ring.vss"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }
width = 1.0
rail = true

[[net]]
name = "ibias"
pins = ["bias.ref", "array.ga", "array.gb"]
trunk = { metal = "Metal3", column_gap = 0, track = 1 }

[[net]]
name = "vdd"
pins = ["chain.a1", "chain.a2"]
trunk = { metal = "Metal3", column_gap = 0, track = 2 }

[[net]]
name = "out"
pins = ["bias.out", "chain.b1"]
trunk = { metal = "Metal3", column_gap = 1, track = 0 }

[[net]]
name = "mid"
pins = ["chain.b2", "array.da", "array.db"]
trunk = { metal = "Metal3", column_gap = 1, track = 1 }
