cell = "resistors_zero_segments"
primitive = "resistors"

[resistors]
segment_width = 1.0
segment_length = 4.0
segments = [2, 0]
pattern = "11"
connection = "series"
dummies = 1
