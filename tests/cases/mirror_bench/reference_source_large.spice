* mirror_large stand-in with 20 ohm in the reference device's source
.subckt mirror_large ref out s b
XMREF ref ref source_ref b sg13_lv_nmos w=8u l=0.5u ng=4
Rstrap source_ref s 20
XMOUT out ref s b sg13_lv_nmos w=32u l=0.5u ng=16
.ends mirror_large
