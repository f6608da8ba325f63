# The small n-well ring as built
design = "designs/primitives/ring_nwell_small.toml"
expect = "closed"
rings = 1
says = [
    "ring 1 nwell vdd at 0.660 0.660 11.340 10.840 um: diffusion closed, Metal1 closed, 118 contacts, widest gap 0.350 um of 0.680 um, label vdd: closed",
    "check-rings: ring_nwell_small: 1 ring, all closed",
]
