# ring_sub_small with an interior width of 1e300 um
cell = "ring_absurd_interior"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 1e300
inner_height = 7.5
width = 0.3
