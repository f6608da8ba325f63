# Contacts of 1 um of the bottom band moved 1 um up, off the diffusion
design = "designs/primitives/ring_sub_small.toml"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed", "label vss: open"]

[[shift]]
box = [3.0, 0.0, 4.0, 0.6]
by = [0.0, 1.0]
