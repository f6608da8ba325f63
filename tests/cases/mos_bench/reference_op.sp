Small-signal point of the reference device

.lib cornerMOSlv.lib mos_tt
.options num_threads=1

vdrain_ref drain_ref 0 0.8
vgate_ref gate_ref 0 0.8
xref drain_ref gate_ref 0 0 sg13_lv_nmos w=64u l=0.5u ng=32

.control
op

* Read the PSP instance inside the kit's subcircuit
let ids = @n.xref.nsg13_lv_nmos[ids]
let gm = @n.xref.nsg13_lv_nmos[gm]
let gmb = @n.xref.nsg13_lv_nmos[gmb]
let gds = @n.xref.nsg13_lv_nmos[gds]
print ids gm gmb gds
.endc

.end
