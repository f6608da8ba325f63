# N-well ring with its band at the contact rule and the smallest interior
cell = "ring_at_limits"
primitive = "ring"

[ring]
kind = "nwell"
inner_width = 0.5
inner_height = 0.5
width = 0.3
