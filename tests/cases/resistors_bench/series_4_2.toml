cell = "resistors_large"
primitive = "resistors"

[resistors]
segment_width = 2.0
segment_length = 16.0
segments = [4, 2]
pattern = "121121"
connection = "series"
dummies = 2
