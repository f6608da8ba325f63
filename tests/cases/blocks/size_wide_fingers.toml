# The two arrays with wider fingers on the left instance, from the same routing
cell = "two_arrays_wide"
block = "two_arrays.toml"

[size.left]
finger_width = 2.0
