# Substrate ring whose band is one grid step narrower than a contact with its Activ enclosure
cell = "ring_narrow_band"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 5.5
inner_height = 7.5
width = 0.295
