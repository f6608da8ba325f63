# The small substrate ring built without its pin and label
design = "designs/primitives/ring_sub_small.toml"
unlabelled = true
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, no label (expected vss): open"]
