# ring_sub_small with an interior whose drawn outline is exactly 1000 um each way
cell = "ring_at_outline_bound"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 998
inner_height = 998
width = 0.3
