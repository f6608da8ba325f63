# Reference case, resistors_series
cell = "resistors_series"
primitive = "resistors"

[resistors]
segment_width = 1.0
segment_length = 8.0
segments = [4, 4]
pattern = "12211221"
connection = "series"
dummies = 1
