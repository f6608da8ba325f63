* pmos_separate, written by babka from tests/cases/reference/pmos_separate.toml
.subckt pmos_separate da ga db gb sa sb b
XMA da ga sa b sg13_lv_pmos w=8u l=0.5u ng=4
XMB db gb sb b sg13_lv_pmos w=8u l=0.5u ng=4
.ends pmos_separate
