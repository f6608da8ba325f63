# The medium PMOS array in the medium n-well ring, whose NWell fills the interior, with a
# Metal1 strap in the top cell from the ring's bottom band to the array's body tie, and the
# ring labelled vdd in the top cell
expect = "closed"
rings = 1
says = [
    "ring 1 nwell vdd at 0.580 0.580 13.920 11.920 um: diffusion closed, Metal1 closed, 272 contacts, widest gap 0.345 um of 0.680 um, label vdd: closed",
    "check-rings: ring_round_pmos_array: 1 ring, all closed",
]

[[place]]
design = "designs/primitives/ring_nwell_medium.toml"

[[place]]
design = "designs/primitives/pmos_array_medium.toml"
at = "interior"

[[rect]]
layers = ["Metal1.drawing"]
box = [2.3, 1.0, 2.7, 2.0]

[[text]]
text = "vdd"
at = [7.0, 0.93]
