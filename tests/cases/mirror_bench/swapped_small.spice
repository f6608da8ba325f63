* mirror_small stand-in with ref and out swapped at its ports
.subckt mirror_small out ref s b
XMREF ref ref s b sg13_lv_nmos w=4u l=0.5u ng=4
XMOUT out ref s b sg13_lv_nmos w=4u l=0.5u ng=4
.ends mirror_small
