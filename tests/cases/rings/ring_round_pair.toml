# The small joined pair in the medium substrate ring, with a Metal1 strap in the top cell from
# the ring's left band to the pair's body tie, and the ring labelled vss in the top cell
expect = "closed"
rings = 1
says = [
    "ring 1 substrate vss at 0.310 0.310 14.190 18.690 um: diffusion closed, Metal1 closed, 360 contacts, widest gap 0.350 um of 0.680 um, label vss: closed",
    "check-rings: ring_round_pair: 1 ring, all closed",
]

[[place]]
design = "designs/primitives/ring_sub_medium.toml"

[[place]]
design = "designs/primitives/pair_joined_small.toml"
at = "interior"

[[rect]]
layers = ["Metal1.drawing"]
box = [0.8, 8.4, 2.7, 8.6]

[[text]]
text = "vss"
at = [7.0, 0.66]
