* Stand-in with 2 ohm in the source of device B
.subckt pair_separate_large da ga db gb sa sb b
XMA da ga sa b sg13_lv_nmos w=40u l=0.13u ng=16
XMB db gb source_b b sg13_lv_nmos w=40u l=0.13u ng=16
Rstrap_b source_b sb 2
.ends pair_separate_large
