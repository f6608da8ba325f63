# One grid step of Metal1 cut from the bottom band
design = "designs/primitives/ring_sub_small.toml"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 open, 88 contacts, widest gap 0.360 um of 0.680 um, label vss: open"]

[[cut]]
layers = ["Metal1.drawing"]
side = "bottom"
at = 3.0
width = 0.005
