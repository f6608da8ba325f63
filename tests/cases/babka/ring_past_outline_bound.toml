# ring_sub_small with an interior one placement step past the outline bound
cell = "ring_past_outline_bound"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 998.5
inner_height = 998
width = 0.3
