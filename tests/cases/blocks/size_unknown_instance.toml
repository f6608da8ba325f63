# A size file that changes an instance the description does not have
cell = "two_arrays_wide"
block = "two_arrays.toml"

[size.middle]
finger_width = 2.0
