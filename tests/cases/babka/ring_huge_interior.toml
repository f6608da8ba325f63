# ring_sub_small with an interior width of 1e9 um
cell = "ring_huge_interior"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 1e9
inner_height = 7.5
width = 0.3
