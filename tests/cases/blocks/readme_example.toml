# The block description of the README: a pair on a sink in a substrate ring
cell = "pair_and_sink"
ports = ["inp", "inn", "dp", "dn", "bias", "vss"]

[[instance]]
name = "pair"
row = 1
column = 0
design = "../../../designs/primitives/pair_separate_small.toml"

[[instance]]
name = "sink"
row = 0
column = 0
[instance.mos_array]
device = "nmos"
finger_width = 2.0
length = 0.5
pattern = "AAAA"
dummies = 1
sources = "joined"
strap_width = 0.5

[[instance]]
name = "ring"
surround = true
[instance.ring]
kind = "substrate"
width = 0.5

[[net]]
name = "vss"
pins = ["ring.vss", "sink.s", "sink.b", "pair.b"]
label_pins = ["ring.vss"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }
width = 1.0
rail = true

[[net]]
name = "dp"
pins = ["pair.da"]
trunk = { metal = "Metal3", column_gap = 0, track = 1 }

[[net]]
name = "inp"
pins = ["pair.ga"]
trunk = { metal = "Metal3", column_gap = 0, track = 2 }

[[net]]
name = "tail"
pins = ["pair.sa", "pair.sb", "sink.da"]
trunk = { metal = "Metal3", column_gap = 1, track = 0 }

[[net]]
name = "dn"
pins = ["pair.db"]
trunk = { metal = "Metal3", column_gap = 1, track = 1 }

[[net]]
name = "inn"
pins = ["pair.gb"]
trunk = { metal = "Metal3", column_gap = 1, track = 2 }

[[net]]
name = "bias"
pins = ["sink.ga"]
trunk = { metal = "Metal3", column_gap = 1, track = 3 }
