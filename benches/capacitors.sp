Capacitor array ratio

* Load the models and the cell
.lib cornerCAP.lib cap_typ
.include build/primitives/capacitors_large.spice
.options num_threads=1

* Ground every port, the bottom plates through their sense sources
* Only the current out of the bottom plate is measured, so capacitance to vss and to the other
* capacitor stays out of the figure.
vtop1 top1 0 dc 0 ac 0
vbottom1_sense bottom1 0 0
vtop2 top2 0 dc 0 ac 0
vbottom2_sense bottom2 0 0
xdut top1 bottom1 top2 bottom2 0 capacitors_large

.control
* Print twelve digits, since the default seven round the ratio at 1 ppm
set numdgt=12

* Drive the first capacitor's top plate alone
alter @vtop1[acmag] = 1
ac lin 1 1meg 1meg
let c1_ff = 1e15 * imag(vbottom1_sense#branch) / (2 * pi * real(frequency))
print c1_ff

* Drive the second capacitor's top plate alone
alter @vtop1[acmag] = 0
alter @vtop2[acmag] = 1
ac lin 1 1meg 1meg
let c2_ff = 1e15 * imag(vbottom2_sense#branch) / (2 * pi * real(frequency))
print c2_ff
.endc

.end
