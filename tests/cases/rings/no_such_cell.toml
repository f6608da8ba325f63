# A cell name the GDS does not hold
design = "designs/primitives/ring_sub_small.toml"
cell = "ring_sub_tiny"
expect = "error"
says = ["no cell ring_sub_tiny"]
