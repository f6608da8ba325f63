MOS array saturation current loss

* Load the models and the cell
.lib cornerMOSlv.lib mos_tt
.include build/primitives/nmos_array_large.spice
.options num_threads=1

* Drive both array devices in parallel
vdrain drain 0 0.8
vgate gate 0 0.8
xdut drain gate drain gate 0 0 nmos_array_large

* Drive the reference device on its own sources
vdrain_ref drain_ref 0 0.8
vgate_ref gate_ref 0 0.8
xref drain_ref gate_ref 0 0 sg13_lv_nmos w=64u l=0.5u ng=32

.control
op

* Compare the drain currents
let idsat_ref_ma = -1000 * vdrain_ref#branch
let idsat_array_ma = -1000 * vdrain#branch
let idsat_loss_pct = 100 * (idsat_ref_ma - idsat_array_ma) / idsat_ref_ma
print idsat_ref_ma idsat_array_ma idsat_loss_pct
.endc

.end
