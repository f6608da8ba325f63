# A slanted polygon on Activ beside a closed n-well hand ring cannot be read
kind = "nwell"
expect = "error"
says = ["a polygon that is not Manhattan on Activ.drawing"]

[[band]]
outer = [0.0, 0.0, 5.4, 3.7]
width = 0.3

[[text]]
text = "vdd"
at = [2.7, 0.15]

[[polygon]]
layer = "Activ.drawing"
points = [[7.0, 0.0], [8.0, 0.0], [9.0, 1.0], [8.0, 1.0]]
