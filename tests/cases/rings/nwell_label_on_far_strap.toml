# A closed n-well hand ring labelled only at the far end of a Metal1 strap of two shapes, the second
# of which starts 1.6 um beyond the diffusion. The label is on the ring's Metal1, but only
# Metal1 shapes reaching within 1 um of the diffusion are searched.
kind = "nwell"
expect = "closed"
miss = "labels are looked for only on Metal1 shapes that reach within 1 um of the ring's diffusion"
rings = 1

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
box = [5.4, 1.7, 7.0, 2.0]

[[rect]]
layers = ["Metal1.drawing"]
box = [7.0, 1.7, 9.0, 2.0]

[[text]]
text = "vdd"
at = [8.8, 1.85]
