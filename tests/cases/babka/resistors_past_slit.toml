# Segments 5 nm wider than the widest Metal1 and Metal2 that Slt.c allows without a slit
cell = "resistors_past_slit"
primitive = "resistors"

[resistors]
segment_width = 30.005
segment_length = 40.0
segments = [1, 1]
pattern = "12"
connection = "parallel"
dummies = 1
