# As nwell_contact_gap_at_limit with the gap one grid step wider than twice the pitch
kind = "nwell"
expect = "open"
rings = 1
says = ["49 contacts, widest gap 0.685 um of 0.680 um, label vdd: open"]

[[band]]
outer = [0.0, 0.0, 5.4, 3.7]
width = 0.3

[[text]]
text = "vdd"
at = [2.7, 0.15]

[[contacts]]
from = [0.15, 0.15]
step = [0.34, 0.0]
count = 7

[[contacts]]
from = [2.875, 0.15]
step = [0.34, 0.0]
count = 7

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

