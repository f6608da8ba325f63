* resistors_parallel, written by babka from tests/cases/reference/resistors_parallel.toml
.subckt resistors_parallel a1 b1 a2 b2 sub
XR2_1 a2 b2 sub rppd w=0.5u l=4u
XR1_1 a1 b1 sub rppd w=0.5u l=4u
XR2_2 a2 b2 sub rppd w=0.5u l=4u
XR2_3 a2 b2 sub rppd w=0.5u l=4u
XR1_2 a1 b1 sub rppd w=0.5u l=4u
XR2_4 a2 b2 sub rppd w=0.5u l=4u
.ends resistors_parallel
