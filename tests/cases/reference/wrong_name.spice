* nmos_separate with the wrong subcircuit name
.subckt nmos_array da ga db gb sa sb b
XMA da ga sa b sg13_lv_nmos w=8u l=0.25u ng=4
XMB db gb sb b sg13_lv_nmos w=8u l=0.25u ng=4
.ends nmos_array
