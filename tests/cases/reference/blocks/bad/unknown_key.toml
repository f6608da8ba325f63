# Reference case, a size key the mirror does not have
cell = "tiny_unknown_key"
block = "../tiny.toml"

[size.bias]
colour = 1
