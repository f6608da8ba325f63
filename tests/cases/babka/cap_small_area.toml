# Unit of 1.2996 um2, just under MIM.f
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 1.14
unit_height = 1.14
units = [2, 2]
pattern = "1221"
dummies = 1

