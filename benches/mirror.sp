Mirror current ratio error

* Load the models and the cells
.lib cornerMOSlv.lib mos_tt
.include build/primitives/mirror_small.spice
.include build/primitives/mirror_medium.spice
.include build/primitives/mirror_large.spice
.include build/primitives/mirror_minimum.spice
.include build/primitives/mirror_maximum.spice
.options num_threads=1

* Every cell but mirror_maximum runs at 6.25 uA per um of reference gate width. The reference
* current flows into ref of the NMOS cells and out of ref of the PMOS cells, whose s and b sit on
* the supply. Each follower holds out at the voltage of its own cell's ref.
*
* Sign: resistance in a reference device's source adds its drop to the gate voltage that both
* devices share, so the output current rises and the error reads positive. Resistance in an output
* device's source reads negative.
vsupply supply 0 1.2

* mirror_small, NMOS 1:1, 4 um reference
imirror_small_ref supply mirror_small_feed 25u
vmirror_small_ref_sense mirror_small_feed mirror_small_ref 0
emirror_small_out mirror_small_follow 0 mirror_small_ref 0 1
vmirror_small_out_sense mirror_small_follow mirror_small_out 0
xmirror_small mirror_small_ref mirror_small_out 0 0 mirror_small

* mirror_medium, PMOS 1:2, 4 um reference
imirror_medium_ref mirror_medium_feed 0 25u
vmirror_medium_ref_sense mirror_medium_ref mirror_medium_feed 0
emirror_medium_out mirror_medium_follow 0 mirror_medium_ref 0 1
vmirror_medium_out_sense mirror_medium_out mirror_medium_follow 0
xmirror_medium mirror_medium_ref mirror_medium_out supply supply mirror_medium

* mirror_large, NMOS 1:4, 8 um reference
imirror_large_ref supply mirror_large_feed 50u
vmirror_large_ref_sense mirror_large_feed mirror_large_ref 0
emirror_large_out mirror_large_follow 0 mirror_large_ref 0 1
vmirror_large_out_sense mirror_large_follow mirror_large_out 0
xmirror_large mirror_large_ref mirror_large_out 0 0 mirror_large

* mirror_minimum, PMOS 1:1, 1.2 um reference
imirror_minimum_ref mirror_minimum_feed 0 7.5u
vmirror_minimum_ref_sense mirror_minimum_ref mirror_minimum_feed 0
emirror_minimum_out mirror_minimum_follow 0 mirror_minimum_ref 0 1
vmirror_minimum_out_sense mirror_minimum_out mirror_minimum_follow 0
xmirror_minimum mirror_minimum_ref mirror_minimum_out supply supply mirror_minimum

* mirror_maximum, NMOS 1:1, 20.91 um reference of 165.95 um gates
* At 6.25 uA per um its gate would need 2.65 V. It runs instead at the current per square of
* mirror_large, 3.125 uA times W/L, where both sit at a gm/Id near 12 per volt and ref near 0.25 V.
* Gate current of both devices, about 0.36 nA each at tt, comes out of that reference current, so
* the schematic alone reads -0.18 %.
imirror_maximum_ref supply mirror_maximum_feed 0.394u
vmirror_maximum_ref_sense mirror_maximum_feed mirror_maximum_ref 0
emirror_maximum_out mirror_maximum_follow 0 mirror_maximum_ref 0 1
vmirror_maximum_out_sense mirror_maximum_follow mirror_maximum_out 0
xmirror_maximum mirror_maximum_ref mirror_maximum_out 0 0 mirror_maximum

.control
* Print twelve digits, since the default seven round the ratio at 1 ppm
set numdgt=12
op

* Print every cell's currents
let mirror_small_iref_ua = 1e6 * vmirror_small_ref_sense#branch
let mirror_small_iout_ua = 1e6 * vmirror_small_out_sense#branch
let mirror_medium_iref_ua = 1e6 * vmirror_medium_ref_sense#branch
let mirror_medium_iout_ua = 1e6 * vmirror_medium_out_sense#branch
let mirror_large_iref_ua = 1e6 * vmirror_large_ref_sense#branch
let mirror_large_iout_ua = 1e6 * vmirror_large_out_sense#branch
let mirror_minimum_iref_ua = 1e6 * vmirror_minimum_ref_sense#branch
let mirror_minimum_iout_ua = 1e6 * vmirror_minimum_out_sense#branch
let mirror_maximum_iref_ua = 1e6 * vmirror_maximum_ref_sense#branch
let mirror_maximum_iout_ua = 1e6 * vmirror_maximum_out_sense#branch
print mirror_small_iref_ua mirror_small_iout_ua mirror_medium_iref_ua mirror_medium_iout_ua
print mirror_large_iref_ua mirror_large_iout_ua mirror_minimum_iref_ua mirror_minimum_iout_ua
print mirror_maximum_iref_ua mirror_maximum_iout_ua
.endc

.end
