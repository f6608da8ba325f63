cell = "resistors_ladder"
primitive = "resistors"

[resistors]
segment_width = 1.0
segment_length = 4.0
segments = [2, 2]
pattern = "1221"
connection = "ladder"
dummies = 1
