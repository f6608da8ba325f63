# A closed n-well hand ring whose Metal1 runs on to a shape labelled vss
kind = "nwell"
expect = "open"
rings = 1
says = ["labels vdd vss (expected vdd): open"]

[[band]]
outer = [0.0, 0.0, 5.4, 3.7]
width = 0.3

[[text]]
text = "vdd"
at = [2.7, 0.15]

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

[[text]]
text = "vss"
at = [5.9, 1.85]
