# An n-well ring placed at magnification 2 cannot be read
expect = "error"
says = ["magnification 2"]

[[place]]
design = "designs/primitives/ring_nwell_small.toml"
mag = 2.0
