# resistors_small with a segment length of 1e9 um
cell = "resistors_huge_length"
primitive = "resistors"

[resistors]
segment_width = 0.5
segment_length = 1e9
segments = [2, 2]
pattern = "1221"
connection = "series"
dummies = 1
