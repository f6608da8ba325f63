# Instances drawn from a primitive design file of the library
cell = "from_library"
ports = ["d", "g", "s", "b"]

[[instance]]
name = "array"
row = 0
column = 0
design = "../../../designs/primitives/nmos_array_small.toml"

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
name = "b"
pins = ["array.b"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }
