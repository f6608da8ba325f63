* Stand-in for pair_pmos with 2 ohm in the source of device A
.subckt pair_pmos da ga db gb s b
XMA da ga source_a b sg13_lv_pmos w=16u l=0.13u ng=8
XMB db gb s b sg13_lv_pmos w=16u l=0.13u ng=8
Rstrap_a s source_a 2
.ends pair_pmos
