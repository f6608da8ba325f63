# A closed n-well hand ring without contacts
kind = "nwell"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed, 0 contacts, contacts not judged: no contact, label vdd: open"]

[[band]]
outer = [0.0, 0.0, 5.4, 3.7]
width = 0.3

[[text]]
text = "vdd"
at = [2.7, 0.15]

