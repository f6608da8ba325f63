# Reference case, broken TOML
cell = "tiny_garbled"
block = "../tiny.toml
