* pair_separate, written by babka from tests/cases/reference/pair_separate.toml
.subckt pair_separate da ga db gb sa sb b
XMA da ga sa b sg13_lv_nmos w=40u l=0.13u ng=16
XMB db gb sb b sg13_lv_nmos w=40u l=0.13u ng=16
.ends pair_separate
