# pSD removed across the bottom band of the small substrate ring over 1 um
design = "designs/primitives/ring_sub_small.toml"
expect = "open"
rings = 1
says = ["diffusion open, pSD missing from part of the band, Metal1 open", "contacts not judged: diffusion open, label vss: open"]

[[cut]]
layers = ["pSD.drawing"]
side = "bottom"
at = 3.0
width = 1.0
