* pair_separate, swapped sources
.subckt pair_separate da ga db gb sa sb b
XMA da ga sb b sg13_lv_nmos w=40u l=0.13u ng=16
XMB db gb sa b sg13_lv_nmos w=40u l=0.13u ng=16
.ends pair_separate
