# A closed hand ring without contacts
kind = "substrate"
expect = "open"
rings = 1
says = ["diffusion closed, Metal1 closed, 0 contacts, contacts not judged: no contact, label vss: open"]

[[band]]
outer = [0.0, 0.0, 5.4, 3.7]
width = 0.3

[[text]]
text = "vss"
at = [2.7, 0.15]

