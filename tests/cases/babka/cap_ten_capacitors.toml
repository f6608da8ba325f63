# Ten capacitors, one more than digits can name
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = 4.0
units = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1]
pattern = "1234567891"
dummies = 1

