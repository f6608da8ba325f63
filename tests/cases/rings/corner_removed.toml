# The lower left corner square of the small substrate ring's diffusion and Metal1 removed,
# so the bottom band meets the left side only at a corner
design = "designs/primitives/ring_sub_small.toml"
expect = "open"
rings = 1
says = ["diffusion open, Metal1 open", "contacts not judged: diffusion open"]

[[cut]]
layers = ["Activ.drawing", "Metal1.drawing"]
side = "bottom"
at = 0.21
width = 0.3
