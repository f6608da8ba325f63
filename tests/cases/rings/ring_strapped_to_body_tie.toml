# The small NMOS array in the small substrate ring, with a Metal1 strap in the top cell from
# the ring's bottom band to the array's body tie. The array labels its tie b in its own
# structure, and the top cell labels the ring vss.
expect = "closed"
rings = 1
says = [
    "ring 1 substrate vss at 0.210 0.210 7.290 9.290 um: diffusion closed, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, label vss: closed",
]

[[place]]
design = "designs/primitives/ring_sub_small.toml"

[[place]]
design = "designs/primitives/nmos_array_small.toml"
at = "interior"

[[rect]]
layers = ["Metal1.drawing"]
box = [1.8, 0.3, 2.2, 1.5]

[[text]]
text = "vss"
at = [5.0, 0.36]
