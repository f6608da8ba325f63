* pmos_joined, written by babka from tests/cases/reference/pmos_joined.toml
.subckt pmos_joined da ga db gb dc gc s b
XMA da ga s b sg13_lv_pmos w=2u l=0.15u ng=4
XMB db gb s b sg13_lv_pmos w=1u l=0.15u ng=2
XMC dc gc s b sg13_lv_pmos w=1u l=0.15u ng=2
.ends pmos_joined
