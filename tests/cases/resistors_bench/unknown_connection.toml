cell = "resistors_large"
primitive = "resistors"

[resistors]
segment_width = 2.0
segment_length = 16.0
segments = [8, 8]
pattern = "1221122112211221"
connection = "antiparallel"
dummies = 2
