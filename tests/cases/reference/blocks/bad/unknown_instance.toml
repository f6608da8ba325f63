# Reference case, a size table for no instance
cell = "tiny_unknown_instance"
block = "../tiny.toml"

[size.tail]
ratio = 3
