# The small n-well ring checked with a port given for substrate rings only, so it keeps vdd
design = "designs/primitives/ring_nwell_small.toml"
port = ["substrate=sub"]
expect = "closed"
rings = 1
says = ["ring 1 nwell vdd at 0.660 0.660 11.340 10.840 um", "label vdd: closed"]
