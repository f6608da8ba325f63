# One grid step of diffusion and Metal1 cut from the right side of the small n-well ring
# where it meets the top band, at y = 10.535 um
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
rings = 1
says = ["diffusion open, Metal1 open", "contacts not judged: diffusion open"]

[[cut]]
layers = ["Activ.drawing", "Metal1.drawing"]
side = "right"
at = 10.535
width = 0.005
