# The small n-well ring placed in a top cell that gives it no label. The ring's own
# structure labels it vdd, but the port of the cell checked is its own label.
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed, 118 contacts, widest gap 0.350 um of 0.680 um, no label (expected vdd): open"]

[[place]]
design = "designs/primitives/ring_nwell_small.toml"
