# Reference case, a size file naming another size file
cell = "tiny_size_of_size"
block = "../tiny_sized.toml"

[size.bias]
ratio = 4
