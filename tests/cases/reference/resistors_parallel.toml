# Reference case, resistors_parallel
cell = "resistors_parallel"
primitive = "resistors"

[resistors]
segment_width = 0.5
segment_length = 4.0
segments = [2, 4]
pattern = "212212"
connection = "parallel"
dummies = 2
