# Two small substrate rings side by side in one array reference, each labelled in the top cell
expect = "closed"
rings = 2
says = [
    "ring 1 substrate vss at 0.210 0.210 7.290 9.290 um",
    "ring 2 substrate vss at 10.210 0.210 17.290 9.290 um",
    "check-rings: arrayed_rings: 2 rings, all closed",
]

[[place]]
design = "designs/primitives/ring_sub_small.toml"
array = [2, 1]
pitch = [10.0, 10.0]

[[text]]
text = "vss"
at = [3.0, 0.36]

[[text]]
text = "vss"
at = [13.0, 0.36]
