# Substrate ring whose interior width is one grid step past the 0.5 um placement grid
cell = "ring_off_grid"
primitive = "ring"

[ring]
kind = "substrate"
inner_width = 5.505
inner_height = 7.5
width = 0.3
