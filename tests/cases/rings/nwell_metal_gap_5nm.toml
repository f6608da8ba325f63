# One grid step of Metal1 cut from the bottom band of the small n-well ring
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 open, 118 contacts, widest gap 0.350 um of 0.680 um, label vdd: open"]

[[cut]]
layers = ["Metal1.drawing"]
side = "bottom"
at = 3.0
width = 0.005
