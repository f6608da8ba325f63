# The small resistor array checked without --port, so its ring is expected on vss
design = "designs/primitives/resistors_small.toml"
expect = "open"
rings = 1
says = ["label sub (expected vss): open"]
