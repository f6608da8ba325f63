# Unit 5 nm narrower than MIM.a
cell = "capacitors_refused"
primitive = "capacitors"

[capacitors]
unit_width = 1.13
unit_height = 4.0
units = [2, 2]
pattern = "1221"
dummies = 1

