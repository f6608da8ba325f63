# N-well hand ring whose bottom band meets the right side only at a corner
kind = "nwell"
expect = "open"
rings = 1
says = ["diffusion open, Metal1 open"]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [0.0, 0.0, 5.1, 0.3]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [5.1, 0.3, 5.4, 3.4]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [0.0, 3.4, 5.4, 3.7]

[[rect]]
layers = ["Activ.drawing", "Metal1.drawing"]
box = [0.0, 0.3, 0.3, 3.4]

[[text]]
text = "vdd"
at = [2.7, 0.15]
