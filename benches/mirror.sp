Mirror current ratio error

* Load the models and the cell
.lib cornerMOSlv.lib mos_tt
.include build/primitives/mirror_large.spice
.options num_threads=1

* Force the reference current
vsupply supply 0 1.2
iref supply feed 50u
vref_sense feed ref 0

* Hold the output drain at the reference voltage
eout follow 0 ref 0 1
vout_sense follow out 0
xdut ref out 0 0 mirror_large

.control
* Print twelve digits, since the default seven round the ratio at 1 ppm
set numdgt=12
op

* Print both currents
let iref_ua = 1e6 * vref_sense#branch
let iout_ua = 1e6 * vout_sense#branch
print iref_ua iout_ua
.endc

.end
