# A substrate hand ring with a band of 1 um and three rows of contacts at a pitch of 0.34 um.
# One column is left out of the bottom band and the contacts to its right are moved so that
# the gap is 0.675 um, 5 nm under twice the pitch.
kind = "substrate"
expect = "closed"
rings = 1
says = ["213 contacts, widest gap 0.675 um of 0.680 um, label vss: closed"]

[[band]]
outer = [0.0, 0.0, 8.14, 6.1]
width = 1.0

[[contacts]]
from = [0.16, 0.16]
step = [0.34, 0.0]
count = 11
rows = 3
across = [0.0, 0.34]

[[contacts]]
from = [4.235, 0.16]
step = [0.34, 0.0]
count = 12
rows = 3
across = [0.0, 0.34]

[[contacts]]
from = [0.16, 5.26]
step = [0.34, 0.0]
count = 24
rows = 3
across = [0.0, 0.34]

[[contacts]]
from = [0.16, 1.18]
step = [0.0, 0.34]
count = 12
rows = 3
across = [0.34, 0.0]

[[contacts]]
from = [7.3, 1.18]
step = [0.0, 0.34]
count = 12
rows = 3
across = [0.34, 0.0]

[[text]]
text = "vss"
at = [2.0, 0.5]
