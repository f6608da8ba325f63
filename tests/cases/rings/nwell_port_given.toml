# The small n-well ring with its pin renamed avdd, checked with that port for n-well rings
design = "designs/primitives/ring_nwell_small.toml"
label = "avdd"
port = ["nwell=avdd"]
expect = "closed"
rings = 1
says = ["ring 1 nwell avdd at 0.660 0.660 11.340 10.840 um: diffusion closed, Metal1 closed, 118 contacts, widest gap 0.350 um of 0.680 um, label avdd: closed"]
