* capacitors_large in the form of Babka's netlist, with unit XC1_8 dropped
.subckt capacitors_large top1 bottom1 top2 bottom2 vss
XC1_1 top1 bottom1 cap_cmim w=8u l=8u
XC1_2 top1 bottom1 cap_cmim w=8u l=8u
XC1_3 top1 bottom1 cap_cmim w=8u l=8u
XC1_4 top1 bottom1 cap_cmim w=8u l=8u
XC1_5 top1 bottom1 cap_cmim w=8u l=8u
XC1_6 top1 bottom1 cap_cmim w=8u l=8u
XC1_7 top1 bottom1 cap_cmim w=8u l=8u
XC2_1 top2 bottom2 cap_cmim w=8u l=8u
XC2_2 top2 bottom2 cap_cmim w=8u l=8u
XC2_3 top2 bottom2 cap_cmim w=8u l=8u
XC2_4 top2 bottom2 cap_cmim w=8u l=8u
XC2_5 top2 bottom2 cap_cmim w=8u l=8u
XC2_6 top2 bottom2 cap_cmim w=8u l=8u
XC2_7 top2 bottom2 cap_cmim w=8u l=8u
XC2_8 top2 bottom2 cap_cmim w=8u l=8u
.ends capacitors_large
