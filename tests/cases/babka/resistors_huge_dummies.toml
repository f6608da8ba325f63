# resistors_small with 100000000 dummies
cell = "resistors_huge_dummies"
primitive = "resistors"

[resistors]
segment_width = 0.5
segment_length = 4.0
segments = [2, 2]
pattern = "1221"
connection = "series"
dummies = 100000000
