# The small n-well ring reflected, turned a quarter and moved, so that x and y trade places,
# and labelled in the top cell
expect = "closed"
rings = 1
says = ["ring 1 nwell vdd at 20.660 0.660 30.840 11.340 um: diffusion closed, Metal1 closed, 118 contacts, widest gap 0.350 um of 0.680 um, label vdd: closed"]

[[place]]
design = "designs/primitives/ring_nwell_small.toml"
at = [20.0, 0.0]
angle = 90.0
reflect = true

[[text]]
text = "vdd"
at = [25.0, 0.81]
