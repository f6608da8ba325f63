Resistor array ratio

* Load the models and the cell
.lib cornerRES.lib res_typ
.include build/primitives/resistors_large.spice
.options num_threads=1

* Drive 0.1 V across each resistor
* A small drive keeps the rppd model's field and depletion terms out of the resistance.
va1 a1 0 0.1
vb1_sense b1 0 0
va2 a2 0 0.1
vb2_sense b2 0 0
xdut a1 b1 a2 b2 0 resistors_large

.control
* Print twelve digits, since the default seven round the ratio at 1 ppm
set numdgt=12
op

* Print both resistances
let r1_ohm = (v(a1) - v(b1)) / vb1_sense#branch
let r2_ohm = (v(a2) - v(b2)) / vb2_sense#branch
print r1_ohm r2_ohm
.endc

.end
