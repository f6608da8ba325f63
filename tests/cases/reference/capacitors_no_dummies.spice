* capacitors_no_dummies, written by babka from tests/cases/reference/capacitors_no_dummies.toml
.subckt capacitors_no_dummies top1 bottom1 top2 bottom2
XC1_1 top1 bottom1 cap_cmim w=4u l=6u
XC1_2 top1 bottom1 cap_cmim w=4u l=6u
XC2_1 top2 bottom2 cap_cmim w=4u l=6u
XC2_2 top2 bottom2 cap_cmim w=4u l=6u
XC2_3 top2 bottom2 cap_cmim w=4u l=6u
XC2_4 top2 bottom2 cap_cmim w=4u l=6u
.ends capacitors_no_dummies
