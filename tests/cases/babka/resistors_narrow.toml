cell = "resistors_narrow"
primitive = "resistors"

[resistors]
segment_width = 0.495
segment_length = 4.0
segments = [2, 2]
pattern = "1221"
connection = "series"
dummies = 1
