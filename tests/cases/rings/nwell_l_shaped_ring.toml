# A closed n-well ring round an L-shaped interior, whose contacts cannot be judged
kind = "nwell"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed, 15 contacts, contacts not judged: ring not rectangular, label vdd: open"]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [0.0, 0.0, 6.0, 0.3]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [5.7, 0.3, 6.0, 3.0]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [3.0, 2.7, 5.7, 3.0]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [3.0, 3.0, 3.3, 6.0]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [0.0, 5.7, 3.0, 6.0]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [0.0, 0.3, 0.3, 5.7]

[[contacts]]
from = [0.15, 0.15]
step = [0.34, 0.0]
count = 15

[[text]]
text = "vdd"
at = [3.0, 0.15]
