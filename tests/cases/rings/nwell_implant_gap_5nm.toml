# One grid step of NWell cut across the bottom band leaves the diffusion there untapped
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
rings = 1
says = ["diffusion open, NWell missing from part of the band, Metal1 open"]

[[cut]]
layers = ["NWell.drawing"]
side = "bottom"
at = 3.0
width = 0.005
