* tiny, reference case in Babka's form, worked out from tiny.toml
.subckt tiny_bias ref out s b
XMREF ref ref s b sg13_lv_nmos w=2u l=0.5u ng=2
XMOUT out ref s b sg13_lv_nmos w=4u l=0.5u ng=4
.ends tiny_bias
.subckt tiny_chain a1 b1 a2 b2 sub
XR1_1 a1 r1_1 sub rppd w=0.5u l=4u
XR1_2 r1_1 b1 sub rppd w=0.5u l=4u
XR2_1 a2 b2 sub rppd w=0.5u l=4u
.ends tiny_chain
.subckt nmos_joined da ga db gb s b
XMA da ga s b sg13_lv_nmos w=2u l=0.13u ng=2
XMB db gb s b sg13_lv_nmos w=2u l=0.13u ng=2
.ends nmos_joined
.subckt tiny_ring vss
.ends tiny_ring
.subckt tiny vdd vss ibias out
Xbias ibias out vss vss tiny_bias
Xchain vdd out vdd mid vss tiny_chain
Xarray mid ibias mid ibias vss vss nmos_joined
Xring vss tiny_ring
.ends tiny
