# Reference case, a size entry that is not a table
cell = "tiny_size_value"
block = "../tiny.toml"

[size]
bias = 3
