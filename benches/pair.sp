Pair systematic input offset

* Load the models and the cell
.lib cornerMOSlv.lib mos_tt
.include build/primitives/pair_separate_large.spice
.options num_threads=1

* Hold both drains at 0.9 V
* Equal drain voltages keep drain conductance out of the offset. At 0.9 V each device sees about
* 0.73 V from drain to source, several times its saturation voltage of about 0.17 V.
va da 0 0.9
vb db 0 0.9

* Split the input about the common mode
vcm cm 0 0.75
vid vid 0 0
ega ga cm vid 0 0.5
egb gb cm vid 0 -0.5

* Sink the tail current through both sources
itail tail 0 1.2m
xdut da ga db gb tail tail 0 pair_separate_large

.control
op

* Print the tail voltage at zero input
let tail_v = v(tail)
print tail_v

* Sweep the input and write the drain currents
* The sweep reaches 20 mV, twenty times the 1 mV sigma limit of the offset, so that a mismatch
* sample several sigma out still crosses inside it.
dc vid -20m 20m 0.1m
let ia = -i(va)
let ib = -i(vb)
set wr_singlescale
set wr_vecnames
wrdata pair_sweep.txt ia ib
.endc

.end
