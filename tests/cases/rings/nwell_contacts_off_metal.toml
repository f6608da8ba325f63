# An n-well band of 0.5 um with Metal1 only on its outer 0.1 um and contacts on its inner part.
# No contact joins the diffusion to the Metal1 loop, so the ring is open: only contacts
# centred on the ring's Metal1 count.
kind = "nwell"
expect = "open"
rings = 1

[[rect]]
layers = ["Activ.drawing"]
box = [0.0, 0.0, 5.4, 0.5]

[[rect]]
layers = ["Activ.drawing"]
box = [0.0, 3.2, 5.4, 3.7]

[[rect]]
layers = ["Activ.drawing"]
box = [0.0, 0.5, 0.5, 3.2]

[[rect]]
layers = ["Activ.drawing"]
box = [4.9, 0.5, 5.4, 3.2]

[[rect]]
layers = ["Metal1.drawing"]
box = [0.0, 0.0, 5.4, 0.1]

[[rect]]
layers = ["Metal1.drawing"]
box = [0.0, 3.6, 5.4, 3.7]

[[rect]]
layers = ["Metal1.drawing"]
box = [0.0, 0.1, 0.1, 3.6]

[[rect]]
layers = ["Metal1.drawing"]
box = [5.3, 0.1, 5.4, 3.6]

[[contacts]]
from = [0.3, 0.3]
step = [0.34, 0.0]
count = 14

[[contacts]]
from = [5.1, 0.3]
step = [0.0, 0.34]
count = 9

[[contacts]]
from = [5.1, 3.4]
step = [-0.34, 0.0]
count = 14

[[contacts]]
from = [0.3, 3.4]
step = [0.0, -0.34]
count = 9

[[text]]
text = "vdd"
at = [2.7, 0.05]
