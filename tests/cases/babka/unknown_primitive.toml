# A primitive Babka does not draw
cell = "poly_resistor"
primitive = "res_array"

[res_array]
width = 1.0
length = 10.0
