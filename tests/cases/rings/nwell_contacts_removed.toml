# Contacts removed from 2 um of the top band of the small n-well ring
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed", "label vdd: open"]

[[remove]]
box = [2.0, 10.3, 4.0, 11.0]
