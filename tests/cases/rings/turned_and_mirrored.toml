# The small substrate ring reflected, turned a quarter and moved, so that x and y trade
# places, and labelled in the top cell
expect = "closed"
rings = 1
says = ["ring 1 substrate vss at 20.210 0.210 29.290 7.290 um: diffusion closed, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, label vss: closed"]

[[place]]
design = "designs/primitives/ring_sub_small.toml"
at = [20.0, 0.0]
angle = 90.0
reflect = true

[[text]]
text = "vss"
at = [25.0, 0.36]
