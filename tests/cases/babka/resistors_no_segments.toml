cell = "resistors_no_segments"
primitive = "resistors"

[resistors]
segment_width = 1.0
segment_length = 4.0
segments = []
pattern = "1221"
connection = "series"
dummies = 1
