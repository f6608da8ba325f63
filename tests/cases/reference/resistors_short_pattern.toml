# Reference case, short pattern
cell = "resistors_series"
primitive = "resistors"

[resistors]
segment_width = 1.0
segment_length = 8.0
segments = [4, 4]
pattern = "1221122"
connection = "series"
dummies = 1
