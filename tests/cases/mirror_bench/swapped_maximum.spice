* mirror_maximum stand-in with ref and out swapped at its ports
.subckt mirror_maximum out ref s b
XMREF ref ref s b sg13_lv_nmos w=20.91u l=165.95u ng=2
XMOUT out ref s b sg13_lv_nmos w=20.91u l=165.95u ng=2
.ends mirror_maximum
