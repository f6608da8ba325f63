# Reference case, a size key of the surrounding ring, which has no interior to change
cell = "tiny_ring_interior"
block = "../tiny.toml"

[size.ring]
inner_width = 20.0
