Pair systematic input offset of every pair cell

* Load the models and the cells
.lib cornerMOSlv.lib mos_tt
.include build/primitives/pair_joined_small.spice
.include build/primitives/pair_joined_medium.spice
.include build/primitives/pair_joined_large.spice
.include build/primitives/pair_separate_small.spice
.include build/primitives/pair_separate_medium.spice
.include build/primitives/pair_separate_large.spice
.include build/primitives/pair_minimum.spice
.include build/primitives/pair_pmos.spice
.include build/primitives/pair_maximum.spice
.include build/primitives/pair_joined_maximum.spice
.options num_threads=1
.param vdd=1.2

* Split the input about each common mode
vid vid 0 0
vcm cm 0 0.75
ega ga cm vid 0 0.5
egb gb cm vid 0 -0.5
vcm_pmos cm_pmos 0 0.3
ega_pmos ga_pmos cm_pmos vid 0 0.5
egb_pmos gb_pmos cm_pmos vid 0 -0.5

* Hold the NMOS drains at 0.9 V
* Equal drain voltages keep drain conductance out of the offset. At 0.9 V every device sees 0.65 V
* to 0.79 V from drain to source over the three corners, at least 3.6 times its saturation voltage.
vda_pair_joined_small da_pair_joined_small 0 0.9
vdb_pair_joined_small db_pair_joined_small 0 0.9
vda_pair_joined_medium da_pair_joined_medium 0 0.9
vdb_pair_joined_medium db_pair_joined_medium 0 0.9
vda_pair_joined_large da_pair_joined_large 0 0.9
vdb_pair_joined_large db_pair_joined_large 0 0.9
vda_pair_separate_small da_pair_separate_small 0 0.9
vdb_pair_separate_small db_pair_separate_small 0 0.9
vda_pair_separate_medium da_pair_separate_medium 0 0.9
vdb_pair_separate_medium db_pair_separate_medium 0 0.9
vda_pair_separate_large da_pair_separate_large 0 0.9
vdb_pair_separate_large db_pair_separate_large 0 0.9
vda_pair_minimum da_pair_minimum 0 0.9
vdb_pair_minimum db_pair_minimum 0 0.9
vda_pair_maximum da_pair_maximum 0 0.9
vdb_pair_maximum db_pair_maximum 0 0.9
vda_pair_joined_maximum da_pair_joined_maximum 0 0.9
vdb_pair_joined_maximum db_pair_joined_maximum 0 0.9

* Sink each NMOS tail at 15 uA per um of gate width
* This is the density of pair_separate_large at 1.2 mA for two 40 um devices.
itail_pair_joined_small tail_pair_joined_small 0 240u
itail_pair_joined_medium tail_pair_joined_medium 0 960u
itail_pair_joined_large tail_pair_joined_large 0 1.2m
itail_pair_separate_small tail_pair_separate_small 0 240u
itail_pair_separate_medium tail_pair_separate_medium 0 960u
itail_pair_separate_large tail_pair_separate_large 0 1.2m
itail_pair_minimum tail_pair_minimum 0 72u

* Sink the tails of the 99 um gates at the same current per square instead, 1.95 uA times W/L
* At 15 uA per um their tails would need to sit 0.86 V below ground. Scaled by W/L they sit at
* 0.47 V to 0.48 V over the three corners with a gm/Id near 15 per volt at tt, against 11 per volt
* in pair_separate_large, and each device sees about 0.43 V from drain to source, 2.9 times its
* saturation voltage at tt.
itail_pair_maximum tail_pair_maximum 0 3.59u
itail_pair_joined_maximum tail_pair_joined_maximum 0 3.28u

* Place the NMOS pairs
xpair_joined_small da_pair_joined_small ga db_pair_joined_small gb tail_pair_joined_small 0 pair_joined_small
xpair_joined_medium da_pair_joined_medium ga db_pair_joined_medium gb tail_pair_joined_medium 0 pair_joined_medium
xpair_joined_large da_pair_joined_large ga db_pair_joined_large gb tail_pair_joined_large 0 pair_joined_large
xpair_separate_small da_pair_separate_small ga db_pair_separate_small gb tail_pair_separate_small tail_pair_separate_small 0 pair_separate_small
xpair_separate_medium da_pair_separate_medium ga db_pair_separate_medium gb tail_pair_separate_medium tail_pair_separate_medium 0 pair_separate_medium
xpair_separate_large da_pair_separate_large ga db_pair_separate_large gb tail_pair_separate_large tail_pair_separate_large 0 pair_separate_large
xpair_minimum da_pair_minimum ga db_pair_minimum gb tail_pair_minimum tail_pair_minimum 0 pair_minimum
xpair_maximum da_pair_maximum ga db_pair_maximum gb tail_pair_maximum tail_pair_maximum 0 pair_maximum
xpair_joined_maximum da_pair_joined_maximum ga db_pair_joined_maximum gb tail_pair_joined_maximum 0 pair_joined_maximum

* Feed the PMOS tail from the supply at the same 15 uA per um
* The input sits at 0.3 V and the drains at 0 V, so the tail settles 0.23 V to 0.30 V below the
* supply and each device sees 0.90 V to 0.97 V from source to drain, at least 4.1 times its
* saturation voltage over the three corners.
vsupply supply 0 {vdd}
vda_pair_pmos da_pair_pmos 0 0
vdb_pair_pmos db_pair_pmos 0 0
itail_pair_pmos supply tail_pair_pmos 480u
xpair_pmos da_pair_pmos ga_pmos db_pair_pmos gb_pmos tail_pair_pmos supply pair_pmos

* Start each tail near its voltage at tt
* Without these, the operating point and the first point of the sweep each need gmin stepping,
* which takes a third of every run.
.nodeset v(tail_pair_joined_small)=0.16 v(tail_pair_joined_medium)=0.23 v(tail_pair_joined_large)=0.17
.nodeset v(tail_pair_separate_small)=0.16 v(tail_pair_separate_medium)=0.23 v(tail_pair_separate_large)=0.17
.nodeset v(tail_pair_minimum)=0.15 v(tail_pair_pmos)=0.94
.nodeset v(tail_pair_maximum)=0.47 v(tail_pair_joined_maximum)=0.47

.control
op

* Print each tail voltage at zero input
let pair_joined_small_tail_v = v(tail_pair_joined_small)
let pair_joined_medium_tail_v = v(tail_pair_joined_medium)
let pair_joined_large_tail_v = v(tail_pair_joined_large)
let pair_separate_small_tail_v = v(tail_pair_separate_small)
let pair_separate_medium_tail_v = v(tail_pair_separate_medium)
let pair_separate_large_tail_v = v(tail_pair_separate_large)
let pair_minimum_tail_v = v(tail_pair_minimum)
let pair_pmos_tail_v = v(tail_pair_pmos)
let pair_maximum_tail_v = v(tail_pair_maximum)
let pair_joined_maximum_tail_v = v(tail_pair_joined_maximum)
print pair_joined_small_tail_v pair_joined_medium_tail_v pair_joined_large_tail_v
print pair_separate_small_tail_v pair_separate_medium_tail_v pair_separate_large_tail_v
print pair_minimum_tail_v pair_pmos_tail_v
print pair_maximum_tail_v pair_joined_maximum_tail_v

* Sweep the input
* Mismatch samples act on every cell, so the sweep reaches 50 mV, over four times the offset sigma
* of pair_minimum, to keep each sample's crossing inside it. Steps of 0.5 mV move the crossing by
* less than 0.001 uV against steps of 0.1 mV.
dc vid -50m 50m 0.5m

* Take each drain current as positive
let pair_joined_small_ia = -i(vda_pair_joined_small)
let pair_joined_small_ib = -i(vdb_pair_joined_small)
let pair_joined_medium_ia = -i(vda_pair_joined_medium)
let pair_joined_medium_ib = -i(vdb_pair_joined_medium)
let pair_joined_large_ia = -i(vda_pair_joined_large)
let pair_joined_large_ib = -i(vdb_pair_joined_large)
let pair_separate_small_ia = -i(vda_pair_separate_small)
let pair_separate_small_ib = -i(vdb_pair_separate_small)
let pair_separate_medium_ia = -i(vda_pair_separate_medium)
let pair_separate_medium_ib = -i(vdb_pair_separate_medium)
let pair_separate_large_ia = -i(vda_pair_separate_large)
let pair_separate_large_ib = -i(vdb_pair_separate_large)
let pair_minimum_ia = -i(vda_pair_minimum)
let pair_minimum_ib = -i(vdb_pair_minimum)
let pair_pmos_ia = i(vda_pair_pmos)
let pair_pmos_ib = i(vdb_pair_pmos)
let pair_maximum_ia = -i(vda_pair_maximum)
let pair_maximum_ib = -i(vdb_pair_maximum)
let pair_joined_maximum_ia = -i(vda_pair_joined_maximum)
let pair_joined_maximum_ib = -i(vdb_pair_joined_maximum)

* Write the drain currents, two columns per cell
set wr_singlescale
set wr_vecnames
wrdata pair_sweep.txt pair_joined_small_ia pair_joined_small_ib pair_joined_medium_ia pair_joined_medium_ib pair_joined_large_ia pair_joined_large_ib pair_separate_small_ia pair_separate_small_ib pair_separate_medium_ia pair_separate_medium_ib pair_separate_large_ia pair_separate_large_ib pair_minimum_ia pair_minimum_ib pair_pmos_ia pair_pmos_ib pair_maximum_ia pair_maximum_ib pair_joined_maximum_ia pair_joined_maximum_ib
.endc

.end
