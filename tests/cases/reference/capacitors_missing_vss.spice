* capacitors_dummies, missing vss
.subckt capacitors_dummies top1 bottom1 top2 bottom2
XC1_1 top1 bottom1 cap_cmim w=5u l=5u
XC1_2 top1 bottom1 cap_cmim w=5u l=5u
XC2_1 top2 bottom2 cap_cmim w=5u l=5u
XC2_2 top2 bottom2 cap_cmim w=5u l=5u
XC2_3 top2 bottom2 cap_cmim w=5u l=5u
XC2_4 top2 bottom2 cap_cmim w=5u l=5u
XC1_3 top1 bottom1 cap_cmim w=5u l=5u
XC1_4 top1 bottom1 cap_cmim w=5u l=5u
.ends capacitors_dummies
