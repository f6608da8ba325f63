# A substrate hand ring with NWell over the outer half of 1 um of its bottom band
kind = "substrate"
expect = "open"
rings = 1
says = ["diffusion closed, NWell over part of the band, Metal1 closed, 50 contacts, widest gap 0.340 um of 0.680 um, label vss: open"]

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
layers = ["NWell.drawing"]
box = [2.0, -0.5, 3.0, 0.15]

[[text]]
text = "vss"
at = [4.0, 0.15]
