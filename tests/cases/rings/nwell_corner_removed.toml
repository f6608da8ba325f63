# The upper right corner square of the small n-well ring's diffusion and Metal1 removed, so
# the top band meets the right side only at a corner
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
rings = 1
says = ["diffusion open, Metal1 open", "contacts not judged: diffusion open"]

[[cut]]
layers = ["Activ.drawing", "Metal1.drawing"]
side = "top"
at = 11.04
width = 0.3
