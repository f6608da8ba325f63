* Stand-in with R1 at 1010 ohm against R2 at 1000 ohm
.subckt resistors_large a1 b1 a2 b2 sub
R1 a1 b1 1010
R2 a2 b2 1000
.ends resistors_large
