Resistor array ratio

* Load the models and the cells
.lib cornerRES.lib res_typ
.include build/primitives/resistors_small.spice
.include build/primitives/resistors_medium.spice
.include build/primitives/resistors_large.spice
.include build/primitives/resistors_minimum.spice
.include build/primitives/resistors_maximum.spice
.options num_threads=1

* Bias every port of each cell at its own voltage
* Each resistor sees 0.2 V, and no two ports or a port and sub share a voltage, so every leak
* carries current into one head and not the other. The two resistors sit 0.1 V apart in common
* mode, which moves the rppd model's depletion term by about 0.3 ppm.
vsmall_a1 small_a1 0 0.4
vsmall_b1 small_b1 0 0.2
vsmall_a2 small_a2 0 0.3
vsmall_b2 small_b2 0 0.1
xresistors_small small_a1 small_b1 small_a2 small_b2 0 resistors_small

vmedium_a1 medium_a1 0 0.4
vmedium_b1 medium_b1 0 0.2
vmedium_a2 medium_a2 0 0.3
vmedium_b2 medium_b2 0 0.1
xresistors_medium medium_a1 medium_b1 medium_a2 medium_b2 0 resistors_medium

vlarge_a1 large_a1 0 0.4
vlarge_b1 large_b1 0 0.2
vlarge_a2 large_a2 0 0.3
vlarge_b2 large_b2 0 0.1
xresistors_large large_a1 large_b1 large_a2 large_b2 0 resistors_large

vminimum_a1 minimum_a1 0 0.4
vminimum_b1 minimum_b1 0 0.2
vminimum_a2 minimum_a2 0 0.3
vminimum_b2 minimum_b2 0 0.1
xresistors_minimum minimum_a1 minimum_b1 minimum_a2 minimum_b2 0 resistors_minimum

vmaximum_a1 maximum_a1 0 0.4
vmaximum_b1 maximum_b1 0 0.2
vmaximum_a2 maximum_a2 0 0.3
vmaximum_b2 maximum_b2 0 0.1
xresistors_maximum maximum_a1 maximum_b1 maximum_a2 maximum_b2 0 resistors_maximum

.control
* Print twelve digits, since the default seven round the ratio at 1 ppm
set numdgt=12
op

* Print each resistance from the current into a and from the current out of b
foreach size small medium large minimum maximum
  let resistors_{$size}_r1_a_ohm = (v({$size}_a1) - v({$size}_b1)) / -i(v{$size}_a1)
  let resistors_{$size}_r1_b_ohm = (v({$size}_a1) - v({$size}_b1)) / i(v{$size}_b1)
  let resistors_{$size}_r2_a_ohm = (v({$size}_a2) - v({$size}_b2)) / -i(v{$size}_a2)
  let resistors_{$size}_r2_b_ohm = (v({$size}_a2) - v({$size}_b2)) / i(v{$size}_b2)
  print resistors_{$size}_r1_a_ohm resistors_{$size}_r1_b_ohm resistors_{$size}_r2_a_ohm resistors_{$size}_r2_b_ohm
end
.endc

.end
