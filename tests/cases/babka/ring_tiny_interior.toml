# ring_sub_small with an interior of a tenth of a nanometre each way
cell = "ring_tiny_interior"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 0.0001
inner_height = 0.0001
width = 0.3
