# Substrate ring asking for a well, which only an n-well ring has
cell = "ring_substrate_well"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 5.5
inner_height = 7.5
width = 0.3
well = "filled"
