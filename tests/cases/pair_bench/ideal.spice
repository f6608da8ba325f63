* Ideal pair_separate_large stand-in
.subckt pair_separate_large da ga db gb sa sb b
XMA da ga sa b sg13_lv_nmos w=40u l=0.13u ng=16
XMB db gb sb b sg13_lv_nmos w=40u l=0.13u ng=16
.ends pair_separate_large
