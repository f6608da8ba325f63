# resistors_small with a segment length of 3e6 um
cell = "resistors_long_length"
primitive = "resistors"

[resistors]
segment_width = 0.5
segment_length = 3e6
segments = [2, 2]
pattern = "1221"
connection = "series"
dummies = 1
