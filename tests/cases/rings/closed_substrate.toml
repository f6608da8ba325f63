# The small substrate ring as built
design = "designs/primitives/ring_sub_small.toml"
expect = "closed"
rings = 1
says = [
    "ring 1 substrate vss at 0.210 0.210 7.290 9.290 um: diffusion closed, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, label vss: closed",
    "check-rings: ring_sub_small: 1 ring, all closed",
]
