# On an n-well hand ring the widest gap, 0.62 um, wraps round from the last contact to the first; a gap of 0.40 um comes before it
kind = "nwell"
expect = "closed"
rings = 1
says = ["widest gap 0.620 um of 0.680 um"]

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
count = 8

[[contacts]]
from = [0.15, 0.77]
step = [0.0, 0.0]
count = 1

