* capacitors_large in the form of Babka's netlist, with the plates of capacitor 1 swapped
.subckt capacitors_large top1 bottom1 top2 bottom2 vss
XC1_1 bottom1 top1 cap_cmim w=8u l=8u
XC1_2 bottom1 top1 cap_cmim w=8u l=8u
XC1_3 bottom1 top1 cap_cmim w=8u l=8u
XC1_4 bottom1 top1 cap_cmim w=8u l=8u
XC1_5 bottom1 top1 cap_cmim w=8u l=8u
XC1_6 bottom1 top1 cap_cmim w=8u l=8u
XC1_7 bottom1 top1 cap_cmim w=8u l=8u
XC1_8 bottom1 top1 cap_cmim w=8u l=8u
XC2_1 top2 bottom2 cap_cmim w=8u l=8u
XC2_2 top2 bottom2 cap_cmim w=8u l=8u
XC2_3 top2 bottom2 cap_cmim w=8u l=8u
XC2_4 top2 bottom2 cap_cmim w=8u l=8u
XC2_5 top2 bottom2 cap_cmim w=8u l=8u
XC2_6 top2 bottom2 cap_cmim w=8u l=8u
XC2_7 top2 bottom2 cap_cmim w=8u l=8u
XC2_8 top2 bottom2 cap_cmim w=8u l=8u
.ends capacitors_large
