# ring_sub_small with an interior of 0.25 um, less than one placement step
cell = "ring_interior_below_step"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 0.25
inner_height = 7.5
width = 0.3
