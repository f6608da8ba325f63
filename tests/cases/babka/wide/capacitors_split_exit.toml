# Units whose Metal4 exit is just past Slt.c, so it splits into two bars, in a dummy ring
cell = "capacitors_split_exit"
primitive = "capacitors"

[capacitors]
unit_width = 29.4
unit_height = 20.0
units = [2, 2]
pattern = "1221"
dummies = 1
