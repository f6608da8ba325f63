* nmos_separate, other units
.subckt nmos_separate da ga db gb sa sb b
XMA da ga sa b sg13_lv_nmos w=8e-6 l=250n ng=4
XMB db gb sb b sg13_lv_nmos w = 0.008m l=0.25u ng=4
.ends nmos_separate
