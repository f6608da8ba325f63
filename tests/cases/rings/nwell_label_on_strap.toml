# A closed n-well hand ring with its label at the end of a Metal1 strap 2.4 um beyond its diffusion
kind = "nwell"
expect = "closed"
rings = 1
says = ["widest gap 0.340 um of 0.680 um, label vdd: closed"]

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
box = [5.4, 1.7, 8.0, 2.0]

[[text]]
text = "vdd"
at = [7.8, 1.85]
