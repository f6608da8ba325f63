# Two small n-well rings side by side in one array reference, each labelled in the top cell
expect = "closed"
rings = 2
says = [
    "ring 1 nwell vdd at 0.660 0.660 11.340 10.840 um",
    "ring 2 nwell vdd at 15.660 0.660 26.340 10.840 um",
    "check-rings: nwell_arrayed_rings: 2 rings, all closed",
]

[[place]]
design = "designs/primitives/ring_nwell_small.toml"
array = [2, 1]
pitch = [15.0, 15.0]

[[text]]
text = "vdd"
at = [5.0, 0.81]

[[text]]
text = "vdd"
at = [20.0, 0.81]
