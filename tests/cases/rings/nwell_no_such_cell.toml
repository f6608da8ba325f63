# A cell name the GDS of the small n-well ring does not hold
design = "designs/primitives/ring_nwell_small.toml"
cell = "ring_nwell_tiny"
expect = "error"
says = ["no cell ring_nwell_tiny"]
