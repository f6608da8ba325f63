# pSD removed over 1 um from the outer half of the bottom band of the small substrate ring,
# up to the band's centre line at y = 0.36 um. The inner half still closes the ring.
design = "designs/primitives/ring_sub_small.toml"
expect = "open"
rings = 1
says = ["diffusion closed, pSD missing from part of the band, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, label vss: open"]

[[cut]]
layers = ["pSD.drawing"]
side = "bottom"
at = 3.0
width = 1.0
to = 0.36
