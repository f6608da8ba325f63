# A closed n-well hand ring beside one whose bottom band has a gap of one grid step
kind = "nwell"
expect = "open"
rings = 2
says = [
    "ring 1 nwell vdd at 0.000 0.000 5.400 3.700 um: diffusion closed",
    "ring 2 nwell vdd at 10.000 0.000 15.400 3.700 um: diffusion open",
    "check-rings: nwell_one_of_two_open: 1 of 2 rings open",
]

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
layers = ["Activ.drawing", "Metal1.drawing"]
box = [10.0, 0.0, 12.7, 0.3]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [12.705, 0.0, 15.4, 0.3]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [10.0, 3.4, 15.4, 3.7]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [10.0, 0.3, 10.3, 3.4]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [15.1, 0.3, 15.4, 3.4]

[[text]]
text = "vdd"
at = [12.0, 3.55]
