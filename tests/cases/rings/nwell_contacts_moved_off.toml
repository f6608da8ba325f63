# Contacts of 1 um of the bottom band of the small n-well ring moved 1 um up, off the diffusion
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed", "label vdd: open"]

[[shift]]
box = [3.0, 0.5, 4.0, 1.1]
by = [0.0, 1.0]
