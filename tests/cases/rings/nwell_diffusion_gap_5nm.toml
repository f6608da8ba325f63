# One grid step of diffusion cut from the bottom band of the small n-well ring
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
rings = 1
says = ["diffusion open", "contacts not judged: diffusion open", "check-rings: ring_nwell_small: 1 of 1 rings open"]

[[cut]]
layers = ["Activ.drawing"]
side = "bottom"
at = 3.0
width = 0.005
