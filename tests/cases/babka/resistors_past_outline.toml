# resistors_maximum with its segments 5 nm longer, so the drawn outline is 1000.5 um tall
cell = "resistors_past_outline"
primitive = "resistors"

[resistors]
segment_width = 30.0
segment_length = 875.125
segments = [1, 1]
pattern = "12"
connection = "series"
dummies = 1
