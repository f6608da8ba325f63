# NWell removed over 1 um from the outer half of the bottom band of the small n-well ring,
# up to the band's centre line at y = 0.81 um. The inner half still closes the ring.
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
rings = 1
says = ["diffusion closed, NWell missing from part of the band, Metal1 closed, 118 contacts, widest gap 0.350 um of 0.680 um, label vdd: open"]

[[cut]]
layers = ["NWell.drawing"]
side = "bottom"
at = 3.0
width = 1.0
to = 0.81
