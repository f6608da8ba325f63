cell = "resistors_stray_digit"
primitive = "resistors"

[resistors]
segment_width = 1.0
segment_length = 4.0
segments = [2, 2]
pattern = "1231"
connection = "series"
dummies = 1
