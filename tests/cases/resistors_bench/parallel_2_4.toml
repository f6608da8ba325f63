cell = "resistors_large"
primitive = "resistors"

[resistors]
segment_width = 2.0
segment_length = 16.0
segments = [2, 4]
pattern = "212212"
connection = "parallel"
dummies = 2
