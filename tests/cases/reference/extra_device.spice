* nmos_separate, extra device
.subckt nmos_separate da ga db gb sa sb b
XMA da ga sa b sg13_lv_nmos w=8u l=0.25u ng=4
XMB db gb sb b sg13_lv_nmos w=8u l=0.25u ng=4
XMC dc gc sc b sg13_lv_nmos w=4u l=0.25u ng=2
.ends nmos_separate
