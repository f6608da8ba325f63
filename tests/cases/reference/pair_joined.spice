* pair_joined, written by babka from tests/cases/reference/pair_joined.toml
.subckt pair_joined da ga db gb s b
XMA da ga s b sg13_lv_pmos w=48u l=0.13u ng=48
XMB db gb s b sg13_lv_pmos w=48u l=0.13u ng=48
.ends pair_joined
