# A path on Activ beside a closed n-well hand ring cannot be read
kind = "nwell"
expect = "error"
says = ["a path on Activ.drawing"]

[[band]]
outer = [0.0, 0.0, 5.4, 3.7]
width = 0.3

[[text]]
text = "vdd"
at = [2.7, 0.15]

[[path]]
layer = "Activ.drawing"
points = [[7.0, 0.0], [7.0, 3.0]]
width = 0.3
