# The small n-well ring as built
design = "designs/primitives/ring_nwell_small.toml"
expect = "closed"
rings = 1
says = [
    "ring 1 nwell vdd at 0.260 0.260 11.740 11.240 um: diffusion closed, Metal1 closed, 126 contacts, widest gap 0.350 um of 0.680 um, label vdd: closed",
    "check-rings: ring_nwell_small: 1 ring, all closed",
]
