# Reference case, bad TOML
cell = "nmos_separate
primitive = mos_array
[mos_array
