* tiny_sized, reference case in Babka's form with the block first, worked out from tiny_sized.toml
.subckt tiny_sized vdd vss ibias out
Xbias ibias out vss vss tiny_sized_bias
Xchain vdd out vdd mid vss tiny_sized_chain
Xarray mid ibias mid ibias vss vss tiny_sized_array
Xring vss tiny_sized_ring
.ends tiny_sized
.subckt tiny_sized_bias ref out s b
XMREF ref ref s b sg13_lv_nmos w=2u l=0.5u ng=2
XMOUT out ref s b sg13_lv_nmos w=6u l=0.5u ng=6
.ends tiny_sized_bias
.subckt tiny_sized_chain a1 b1 a2 b2 sub
XR1_1 a1 r1_1 sub rppd w=0.5u l=6u
XR1_2 r1_1 b1 sub rppd w=0.5u l=6u
XR2_1 a2 b2 sub rppd w=0.5u l=6u
.ends tiny_sized_chain
.subckt tiny_sized_array da ga db gb s b
XMA da ga s b sg13_lv_nmos w=4u l=0.13u ng=2
XMB db gb s b sg13_lv_nmos w=4u l=0.13u ng=2
.ends tiny_sized_array
.subckt tiny_sized_ring vss
.ends tiny_sized_ring
