# Segments just past the M1.f and Mn.f width, in series, with dummies
cell = "resistors_wide_segments"
primitive = "resistors"

[resistors]
segment_width = 10.5
segment_length = 20.0
segments = [2, 2]
pattern = "1221"
connection = "series"
dummies = 1
