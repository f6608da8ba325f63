* resistors_large in the form of Babka's netlist, with a dummy segment from a1 to sub
.subckt resistors_large a1 b1 a2 b2 sub
XR1_1 a1 b1 sub rppd w=2u l=16u
XR1_2 a1 b1 sub rppd w=2u l=16u
XR1_3 a1 b1 sub rppd w=2u l=16u
XR1_4 a1 b1 sub rppd w=2u l=16u
XR1_5 a1 b1 sub rppd w=2u l=16u
XR1_6 a1 b1 sub rppd w=2u l=16u
XR1_7 a1 b1 sub rppd w=2u l=16u
XR1_8 a1 b1 sub rppd w=2u l=16u
XR2_1 a2 b2 sub rppd w=2u l=16u
XR2_2 a2 b2 sub rppd w=2u l=16u
XR2_3 a2 b2 sub rppd w=2u l=16u
XR2_4 a2 b2 sub rppd w=2u l=16u
XR2_5 a2 b2 sub rppd w=2u l=16u
XR2_6 a2 b2 sub rppd w=2u l=16u
XR2_7 a2 b2 sub rppd w=2u l=16u
XR2_8 a2 b2 sub rppd w=2u l=16u
XD1 a1 sub sub rppd w=2u l=16u
.ends resistors_large
