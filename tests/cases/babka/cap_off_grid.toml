# Unit width off the 5 nm grid
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 4.002
unit_height = 4.0
units = [2, 2]
pattern = "1221"
dummies = 1

