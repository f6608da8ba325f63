# A design file whose cell name equals the cell name the surrounding ring takes (block_ring)
cell = "clash"
ports = ["d", "g", "s", "vss"]

[[instance]]
name = "array"
row = 0
column = 0
design = "clash_ring_array.toml"

[[instance]]
name = "ring"
surround = true
[instance.ring]
kind = "substrate"
width = 0.5

[[net]]
name = "d"
pins = ["array.da", "array.db"]
trunk = { metal = "Metal3", column_gap = 0, track = 1 }

[[net]]
name = "g"
pins = ["array.ga", "array.gb"]
trunk = { metal = "Metal3", column_gap = 1, track = 0 }

[[net]]
name = "s"
pins = ["array.s"]
trunk = { metal = "Metal3", column_gap = 1, track = 1 }

[[net]]
name = "vss"
pins = ["array.b", "ring.vss"]
label_pins = ["ring.vss"]
trunk = { metal = "Metal3", column_gap = 1, track = 2 }
