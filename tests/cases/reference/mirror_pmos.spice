* mirror_pmos, written by babka from tests/cases/reference/mirror_pmos.toml
.subckt mirror_pmos ref out s b
XMREF ref ref s b sg13_lv_pmos w=3u l=0.5u ng=2
XMOUT out ref s b sg13_lv_pmos w=9u l=0.5u ng=6
.ends mirror_pmos
