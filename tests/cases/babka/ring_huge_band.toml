# ring_sub_small with a band width of 1e9 um
cell = "ring_huge_band"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 5.5
inner_height = 7.5
width = 1e9
