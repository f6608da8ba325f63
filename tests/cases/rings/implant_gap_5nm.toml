# One grid step of pSD cut from the bottom band leaves the diffusion there untapped
design = "designs/primitives/ring_sub_small.toml"
expect = "open"
rings = 1
says = ["diffusion open, pSD missing from part of the band, Metal1 open"]

[[cut]]
layers = ["pSD.drawing"]
side = "bottom"
at = 3.0
width = 0.005
