# Contacts removed from 2 um of the top band
design = "designs/primitives/ring_sub_small.toml"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed", "label vss: open"]

[[remove]]
box = [2.0, 8.5, 4.0, 9.5]
