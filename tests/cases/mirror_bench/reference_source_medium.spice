* mirror_medium stand-in with 60 ohm in the reference device's source
.subckt mirror_medium ref out s b
XMREF ref ref source_ref b sg13_lv_pmos w=4u l=0.5u ng=2
Rstrap source_ref s 60
XMOUT out ref s b sg13_lv_pmos w=8u l=0.5u ng=4
.ends mirror_medium
