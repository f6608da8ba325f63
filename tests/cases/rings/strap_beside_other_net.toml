# A substrate hand ring with an unlabelled Metal1 strap off its right side. Metal1 labelled
# vdd ends 5 nm beyond the strap's end and runs 5 nm above it, without touching either.
kind = "substrate"
expect = "closed"
rings = 1
says = ["50 contacts, widest gap 0.340 um of 0.680 um, label vss: closed"]

[[band]]
outer = [0.0, 0.0, 5.4, 3.7]
width = 0.3

[[contacts]]
from = [0.15, 0.15]
step = [0.34, 0.0]
count = 15

[[contacts]]
from = [5.25, 0.15]
step = [0.0, 0.34]
count = 10

[[contacts]]
from = [5.25, 3.55]
step = [-0.34, 0.0]
count = 15

[[contacts]]
from = [0.15, 3.55]
step = [0.0, -0.34]
count = 10

[[rect]]
layers = ["Metal1.drawing"]
box = [5.4, 1.7, 6.0, 2.0]

[[rect]]
layers = ["Metal1.drawing"]
box = [6.005, 1.7, 7.0, 2.0]

[[rect]]
layers = ["Metal1.drawing"]
box = [5.6, 2.005, 7.0, 2.3]

[[text]]
text = "vss"
at = [2.7, 0.15]

[[text]]
text = "vdd"
at = [6.5, 1.85]

[[text]]
text = "vdd"
at = [6.5, 2.15]
