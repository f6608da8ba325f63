# The small substrate ring placed in a top cell that gives it no label. The ring's own
# structure labels it vss, but the port of the cell checked is its own label.
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, no label (expected vss): open"]

[[place]]
design = "designs/primitives/ring_sub_small.toml"
