# A size file may change primitive values only, never the routing
cell = "two_arrays_wide"
block = "two_arrays.toml"
ports = ["d1"]
