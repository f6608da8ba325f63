# The small resistor array, whose substrate ring carries the port sub, checked with that port
design = "designs/primitives/resistors_small.toml"
port = ["substrate=sub"]
expect = "closed"
rings = 1
says = [
    "ring 1 substrate sub at 0.510 0.540 6.690 9.460 um: diffusion closed, Metal1 closed, 84 contacts, widest gap 0.350 um of 0.680 um, label sub: closed",
    "check-rings: resistors_small: 1 ring, all closed",
]
