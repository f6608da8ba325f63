* mirror_medium stand-in with ref and out swapped at its ports
.subckt mirror_medium out ref s b
XMREF ref ref s b sg13_lv_pmos w=4u l=0.5u ng=2
XMOUT out ref s b sg13_lv_pmos w=8u l=0.5u ng=4
.ends mirror_medium
