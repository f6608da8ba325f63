* mirror_large stand-in with 5 ohm in the output device's source
.subckt mirror_large ref out s b
XMREF ref ref s b sg13_lv_nmos w=8u l=0.5u ng=4
XMOUT out ref source_out b sg13_lv_nmos w=32u l=0.5u ng=16
Rstrap source_out s 5
.ends mirror_large
