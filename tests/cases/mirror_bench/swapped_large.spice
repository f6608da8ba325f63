* mirror_large stand-in with ref and out swapped at its ports
.subckt mirror_large out ref s b
XMREF ref ref s b sg13_lv_nmos w=8u l=0.5u ng=4
XMOUT out ref s b sg13_lv_nmos w=32u l=0.5u ng=16
.ends mirror_large
