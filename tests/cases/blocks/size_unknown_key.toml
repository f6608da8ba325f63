# A size file that adds a value the instance's primitive table does not give
cell = "two_arrays_wide"
block = "two_arrays.toml"

[size.left]
fingers = 4
