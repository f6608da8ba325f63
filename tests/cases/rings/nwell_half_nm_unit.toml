# A database unit of half a nanometre is refused on an n-well hand ring
kind = "nwell"
units = [0.0005, 0.5e-9]
expect = "error"
says = ["not a whole number of nanometres"]

[[band]]
outer = [0.0, 0.0, 5.4, 3.7]
width = 0.3

[[text]]
text = "vdd"
at = [2.7, 0.15]

