# One grid step of diffusion and Metal1 cut from the left side of the small substrate ring
# where it meets the bottom band, at y = 0.51 um
design = "designs/primitives/ring_sub_small.toml"
expect = "open"
rings = 1
says = ["diffusion open, Metal1 open", "contacts not judged: diffusion open"]

[[cut]]
layers = ["Activ.drawing", "Metal1.drawing"]
side = "left"
at = 0.51
width = 0.005
