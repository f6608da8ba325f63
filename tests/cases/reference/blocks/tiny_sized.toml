# Reference case, tiny resized, the design-file instance too
cell = "tiny_sized"
block = "tiny.toml"

[size.bias]
ratio = 3

[size.chain]
segment_length = 6.0

[size.array]
finger_width = 2.0
