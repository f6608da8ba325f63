cell = "resistors_short"
primitive = "resistors"

[resistors]
segment_width = 1.0
segment_length = 0.495
segments = [2, 2]
pattern = "1221"
connection = "series"
dummies = 1
