# Segments exactly as wide as Slt.c allows Metal1 and Metal2 without a slit
cell = "resistors_at_slit"
primitive = "resistors"

[resistors]
segment_width = 30.0
segment_length = 40.0
segments = [1, 1]
pattern = "12"
connection = "parallel"
dummies = 1
