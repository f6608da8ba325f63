# Reference case, a size file naming a missing description
cell = "tiny_missing_block"
block = "../absent.toml"

[size.bias]
ratio = 3
