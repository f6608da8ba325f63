cell = "resistors_short_pattern"
primitive = "resistors"

[resistors]
segment_width = 1.0
segment_length = 4.0
segments = [2, 2]
pattern = "122"
connection = "series"
dummies = 1
