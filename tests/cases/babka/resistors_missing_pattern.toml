cell = "resistors_missing_pattern"
primitive = "resistors"

[resistors]
segment_width = 1.0
segment_length = 4.0
segments = [2, 2]
connection = "series"
dummies = 1
