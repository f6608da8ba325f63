# Reference case, a size file with a key of its own
cell = "tiny_extra_key"
block = "../tiny.toml"
ports = ["vdd"]

[size.bias]
ratio = 3
