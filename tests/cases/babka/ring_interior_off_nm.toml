# ring_sub_small with an interior width a tenth of a nanometre off the grid
cell = "ring_interior_off_nm"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 5.5001
inner_height = 7.5
width = 0.3
