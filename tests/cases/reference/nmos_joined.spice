* nmos_joined, written by babka from tests/cases/reference/nmos_joined.toml
.subckt nmos_joined da ga db gb s b
XMA da ga s b sg13_lv_nmos w=2u l=0.13u ng=2
XMB db gb s b sg13_lv_nmos w=2u l=0.13u ng=2
.ends nmos_joined
