# ring_sub_small with a band at its bound of 10 um
cell = "ring_band_at_bound"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 5.5
inner_height = 7.5
width = 10
