* mirror_nmos, wrong output width
.subckt mirror_nmos ref out s b
XMREF ref ref s b sg13_lv_nmos w=8u l=0.5u ng=4
XMOUT out ref s b sg13_lv_nmos w=24u l=0.5u ng=16
.ends mirror_nmos
