cell = "resistors_off_grid"
primitive = "resistors"

[resistors]
segment_width = 1.002
segment_length = 4.0
segments = [2, 2]
pattern = "1221"
connection = "series"
dummies = 1
