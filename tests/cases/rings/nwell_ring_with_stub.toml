# A closed n-well hand ring with a stub of diffusion and Metal1 on its right side, as a tap strap
# joined to the ring would have. The ring is closed and well contacted, but its outer edge
# is not a rectangle, so its contacts are not judged and it is reported open.
kind = "nwell"
expect = "closed"
miss = "contacts of a ring that is not a rectangle with a rectangular hole are not judged"
rings = 1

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
box = [5.4, 1.7, 6.4, 2.0]
