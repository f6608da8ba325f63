* Stand-in with 2 ohm in the source of device A
.subckt pair_separate_large da ga db gb sa sb b
XMA da ga source_a b sg13_lv_nmos w=40u l=0.13u ng=16
XMB db gb sb b sg13_lv_nmos w=40u l=0.13u ng=16
Rstrap_a source_a sa 2
.ends pair_separate_large
