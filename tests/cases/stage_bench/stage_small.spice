* stage_small, written by hand in the form of Babka's block netlist, as a stand-in for the extracted cell
.subckt stage_small_tail ref out s b
XMREF ref ref s b sg13_lv_nmos w=4u l=0.5u ng=4
XMOUT out ref s b sg13_lv_nmos w=60u l=0.5u ng=60
.ends stage_small_tail
.subckt stage_small_pair da ga db gb sa sb b
XMA da ga sa b sg13_lv_nmos w=16u l=0.13u ng=16
XMB db gb sb b sg13_lv_nmos w=16u l=0.13u ng=16
.ends stage_small_pair
.subckt stage_small_mr da ga s b
XMA da ga s b sg13_lv_nmos w=4u l=0.13u ng=4
.ends stage_small_mr
.subckt stage_small_loads a1 b1 a2 b2 sub
XR1_1 a1 r1_1 sub rppd w=2u l=2u
XR1_2 r1_1 b1 sub rppd w=2u l=2u
XR2_1 a2 r2_1 sub rppd w=2u l=2u
XR2_2 r2_1 b2 sub rppd w=2u l=2u
.ends stage_small_loads
.subckt stage_small_caps_p top1 bottom1
XC1_1 top1 bottom1 cap_cmim w=7u l=7u
XC1_2 top1 bottom1 cap_cmim w=7u l=7u
XC1_3 top1 bottom1 cap_cmim w=7u l=7u
XC1_4 top1 bottom1 cap_cmim w=7u l=7u
.ends stage_small_caps_p
.subckt stage_small_caps_n top1 bottom1
XC1_1 top1 bottom1 cap_cmim w=7u l=7u
XC1_2 top1 bottom1 cap_cmim w=7u l=7u
XC1_3 top1 bottom1 cap_cmim w=7u l=7u
XC1_4 top1 bottom1 cap_cmim w=7u l=7u
.ends stage_small_caps_n
.subckt stage_small_ring vss
.ends stage_small_ring
.subckt stage_small vdd vss inp inn outp outn vgr ibias
xtail_a ibias sp vss vss stage_small_tail
xtail_b ibias sn vss vss stage_small_tail
xpair dp inp dn inn sp sn vss stage_small_pair
xmr sp vgr sn vss stage_small_mr
xloads vdd dp vdd dn vss stage_small_loads
xcaps_p outp dp stage_small_caps_p
xcaps_n outn dn stage_small_caps_n
xring vss stage_small_ring
.ends stage_small
