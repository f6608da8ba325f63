* mirror_minimum stand-in with ref and out swapped at its ports
.subckt mirror_minimum out ref s b
XMREF ref ref s b sg13_lv_pmos w=1.2u l=0.13u ng=4
XMOUT out ref s b sg13_lv_pmos w=1.2u l=0.13u ng=4
.ends mirror_minimum
