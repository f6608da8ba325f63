* resistors_series, dummy leak
.subckt resistors_series a1 b1 a2 b2 sub
XR1_1 a1 r1_1 sub rppd w=1u l=8u
XR2_1 a2 r2_1 sub rppd w=1u l=8u
XR2_2 r2_1 r2_2 sub rppd w=1u l=8u
XR1_2 r1_1 r1_2 sub rppd w=1u l=8u
XR1_3 r1_2 r1_3 sub rppd w=1u l=8u
XR2_3 r2_2 r2_3 sub rppd w=1u l=8u
XR2_4 r2_3 b2 sub rppd w=1u l=8u
XR1_4 r1_3 b1 sub rppd w=1u l=8u
XRD1 sub sub sub rppd w=1u l=8u
.ends resistors_series
