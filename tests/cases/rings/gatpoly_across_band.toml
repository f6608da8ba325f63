# A substrate hand ring with a GatPoly line across its bottom band, which makes a gate there
kind = "substrate"
expect = "open"
rings = 1
says = ["diffusion open, GatPoly over part of the band, Metal1 open"]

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
layers = ["GatPoly.drawing"]
box = [2.45, -0.2, 2.58, 0.5]

[[text]]
text = "vss"
at = [4.0, 0.15]
