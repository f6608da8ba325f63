# The small substrate ring with its pin labelled vdd, which would short vdd to the substrate
design = "designs/primitives/ring_sub_small.toml"
label = "vdd"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, label vdd (expected vss): open"]
