# The small n-well ring with its pin labelled vss, which would short vss to the well
design = "designs/primitives/ring_nwell_small.toml"
label = "vss"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed, 118 contacts, widest gap 0.350 um of 0.680 um, label vss (expected vdd): open"]
