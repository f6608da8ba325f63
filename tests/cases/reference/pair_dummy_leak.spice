* pair_separate, dummy leak
.subckt pair_separate da ga db gb sa sb b
XMA da ga sa b sg13_lv_nmos w=40u l=0.13u ng=16
XMB db gb sb b sg13_lv_nmos w=40u l=0.13u ng=16
XDUMMY b b b b sg13_lv_nmos w=5u l=0.13u ng=2
.ends pair_separate
