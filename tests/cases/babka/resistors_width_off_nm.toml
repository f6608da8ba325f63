# resistors_small with a segment width a tenth of a nanometre off the grid
cell = "resistors_width_off_nm"
primitive = "resistors"

[resistors]
segment_width = 0.5001
segment_length = 4.0
segments = [2, 2]
pattern = "1221"
connection = "series"
dummies = 1
