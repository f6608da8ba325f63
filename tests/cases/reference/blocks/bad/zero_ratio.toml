# Reference case, a size value the mirror refuses
cell = "tiny_zero_ratio"
block = "../tiny.toml"

[size.bias]
ratio = 0
