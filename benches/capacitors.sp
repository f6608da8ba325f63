Capacitor array ratios

* Load the models and the cells
.lib cornerCAP.lib cap_typ
.include build/primitives/capacitors_small.spice
.include build/primitives/capacitors_medium.spice
.include build/primitives/capacitors_large.spice
.include build/primitives/capacitors_minimum.spice
.include build/primitives/capacitors_maximum.spice
.options num_threads=1

* Ground every port, the bottom plates through their sense sources
* Only the current out of a bottom plate is measured, so capacitance to vss and to the other
* capacitors stays out of the figure.
vsmall_top1 small_top1 0 dc 0 ac 0
vsmall_sense1 small_bottom1 0 0
vsmall_top2 small_top2 0 dc 0 ac 0
vsmall_sense2 small_bottom2 0 0
xcapacitors_small small_top1 small_bottom1 small_top2 small_bottom2 0 capacitors_small

vmedium_top1 medium_top1 0 dc 0 ac 0
vmedium_sense1 medium_bottom1 0 0
vmedium_top2 medium_top2 0 dc 0 ac 0
vmedium_sense2 medium_bottom2 0 0
xcapacitors_medium medium_top1 medium_bottom1 medium_top2 medium_bottom2 0 capacitors_medium

vlarge_top1 large_top1 0 dc 0 ac 0
vlarge_sense1 large_bottom1 0 0
vlarge_top2 large_top2 0 dc 0 ac 0
vlarge_sense2 large_bottom2 0 0
xcapacitors_large large_top1 large_bottom1 large_top2 large_bottom2 0 capacitors_large

vminimum_top1 minimum_top1 0 dc 0 ac 0
vminimum_sense1 minimum_bottom1 0 0
vminimum_top2 minimum_top2 0 dc 0 ac 0
vminimum_sense2 minimum_bottom2 0 0
vminimum_top3 minimum_top3 0 dc 0 ac 0
vminimum_sense3 minimum_bottom3 0 0
xcapacitors_minimum minimum_top1 minimum_bottom1 minimum_top2 minimum_bottom2 minimum_top3 minimum_bottom3 0 capacitors_minimum

* capacitors_maximum has no dummies, so it has no vss port
vmaximum_top1 maximum_top1 0 dc 0 ac 0
vmaximum_sense1 maximum_bottom1 0 0
vmaximum_top2 maximum_top2 0 dc 0 ac 0
vmaximum_sense2 maximum_bottom2 0 0
xcapacitors_maximum maximum_top1 maximum_bottom1 maximum_top2 maximum_bottom2 capacitors_maximum

.control
* Print twelve digits, since the default seven round the ratio at 1 ppm
set numdgt=12

* Drive each top plate alone and read its own bottom plate
alter @vsmall_top1[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_small_c1_ff = 1e15 * imag(vsmall_sense1#branch) / (2 * pi * real(frequency))
print capacitors_small_c1_ff
alter @vsmall_top1[acmag] = 0

alter @vsmall_top2[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_small_c2_ff = 1e15 * imag(vsmall_sense2#branch) / (2 * pi * real(frequency))
print capacitors_small_c2_ff
alter @vsmall_top2[acmag] = 0

alter @vmedium_top1[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_medium_c1_ff = 1e15 * imag(vmedium_sense1#branch) / (2 * pi * real(frequency))
print capacitors_medium_c1_ff
alter @vmedium_top1[acmag] = 0

alter @vmedium_top2[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_medium_c2_ff = 1e15 * imag(vmedium_sense2#branch) / (2 * pi * real(frequency))
print capacitors_medium_c2_ff
alter @vmedium_top2[acmag] = 0

alter @vlarge_top1[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_large_c1_ff = 1e15 * imag(vlarge_sense1#branch) / (2 * pi * real(frequency))
print capacitors_large_c1_ff
alter @vlarge_top1[acmag] = 0

alter @vlarge_top2[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_large_c2_ff = 1e15 * imag(vlarge_sense2#branch) / (2 * pi * real(frequency))
print capacitors_large_c2_ff
alter @vlarge_top2[acmag] = 0

alter @vminimum_top1[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_minimum_c1_ff = 1e15 * imag(vminimum_sense1#branch) / (2 * pi * real(frequency))
print capacitors_minimum_c1_ff
alter @vminimum_top1[acmag] = 0

alter @vminimum_top2[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_minimum_c2_ff = 1e15 * imag(vminimum_sense2#branch) / (2 * pi * real(frequency))
print capacitors_minimum_c2_ff
alter @vminimum_top2[acmag] = 0

alter @vminimum_top3[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_minimum_c3_ff = 1e15 * imag(vminimum_sense3#branch) / (2 * pi * real(frequency))
print capacitors_minimum_c3_ff
alter @vminimum_top3[acmag] = 0

alter @vmaximum_top1[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_maximum_c1_ff = 1e15 * imag(vmaximum_sense1#branch) / (2 * pi * real(frequency))
print capacitors_maximum_c1_ff
alter @vmaximum_top1[acmag] = 0

alter @vmaximum_top2[acmag] = 1
ac lin 1 1meg 1meg
let capacitors_maximum_c2_ff = 1e15 * imag(vmaximum_sense2#branch) / (2 * pi * real(frequency))
print capacitors_maximum_c2_ff
alter @vmaximum_top2[acmag] = 0
.endc

.end
