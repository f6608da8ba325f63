* Ideal nmos_array_large stand-in
.subckt nmos_array_large da ga db gb s b
XMA da ga s b sg13_lv_nmos w=32u l=0.5u ng=16
XMB db gb s b sg13_lv_nmos w=32u l=0.5u ng=16
.ends nmos_array_large
