# Unit height given as text
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 4.0
unit_height = "four"
units = [2, 2]
pattern = "1221"
dummies = 1

