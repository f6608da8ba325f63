cell = "resistors_garbled_width"
primitive = "resistors"

[resistors]
segment_width = "wide"
segment_length = 4.0
segments = [2, 2]
pattern = "1221"
connection = "series"
dummies = 1
