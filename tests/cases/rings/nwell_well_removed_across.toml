# NWell removed across the bottom band of the small n-well ring over 1 um
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
rings = 1
says = ["diffusion open, NWell missing from part of the band, Metal1 open", "contacts not judged: diffusion open, label vdd: open"]

[[cut]]
layers = ["NWell.drawing"]
side = "bottom"
at = 3.0
width = 1.0
