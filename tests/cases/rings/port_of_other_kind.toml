# The small substrate ring checked with a port given for n-well rings only, so it keeps vss
design = "designs/primitives/ring_sub_small.toml"
port = ["nwell=avdd"]
expect = "closed"
rings = 1
says = ["ring 1 substrate vss at 0.210 0.210 7.290 9.290 um", "label vss: closed"]
