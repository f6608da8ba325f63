# The small n-well ring built without its pin and label
design = "designs/primitives/ring_nwell_small.toml"
unlabelled = true
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed, 118 contacts, widest gap 0.350 um of 0.680 um, no label (expected vdd): open"]
