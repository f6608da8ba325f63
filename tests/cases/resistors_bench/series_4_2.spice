* Stand-in of four 500 ohm segments against two in series
.subckt resistors_large a1 b1 a2 b2 sub
R1_1 a1 r1_1 500
R1_2 r1_1 r1_2 500
R1_3 r1_2 r1_3 500
R1_4 r1_3 b1 500
R2_1 a2 r2_1 500
R2_2 r2_1 b2 500
.ends resistors_large
