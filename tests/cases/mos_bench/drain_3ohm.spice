* Stand-in with 3 ohm in the drain straps
* Each drain has 6 ohm, which in parallel equals the 3 ohm of the source case.
.subckt nmos_array_large da ga db gb s b
XMA drain_a ga s b sg13_lv_nmos w=32u l=0.5u ng=16
XMB drain_b gb s b sg13_lv_nmos w=32u l=0.5u ng=16
Rstrap_a da drain_a 6
Rstrap_b db drain_b 6
.ends nmos_array_large
