* PMOS stand-in with 3 ohm in the source strap
.subckt pmos_array_large da ga db gb s b
XMA da ga source b sg13_lv_pmos w=32u l=0.5u ng=16
XMB db gb source b sg13_lv_pmos w=32u l=0.5u ng=16
Rstrap source s 3
.ends pmos_array_large
