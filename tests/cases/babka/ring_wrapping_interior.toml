# ring_sub_small with an interior width of 2.2e6 um, past the 32-bit GDS range
cell = "ring_wrapping_interior"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 2.2e6
inner_height = 7.5
width = 0.3
