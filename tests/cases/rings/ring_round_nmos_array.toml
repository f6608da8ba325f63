# The small substrate ring with the small NMOS array in its interior, each its own structure,
# and the ring labelled in the top cell
expect = "closed"
rings = 1
says = [
    "ring 1 substrate vss at 0.210 0.210 7.290 9.290 um: diffusion closed, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, label vss: closed",
    "check-rings: ring_round_nmos_array: 1 ring, all closed",
]

[[place]]
design = "designs/primitives/ring_sub_small.toml"

[[place]]
design = "designs/primitives/nmos_array_small.toml"
at = "interior"

[[text]]
text = "vss"
at = [3.0, 0.36]
