* Stand-in with R1 1 % above R2 and a leak from a1 to sub
.subckt resistors_large a1 b1 a2 b2 sub
R1 a1 b1 1010
R2 a2 b2 1000
Rleak a1 sub 100k
.ends resistors_large
