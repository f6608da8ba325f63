MOS array saturation current loss

* Load the models and the cells
.lib cornerMOSlv.lib mos_tt
.include build/primitives/nmos_array_small.spice
.include build/primitives/nmos_array_medium.spice
.include build/primitives/nmos_array_large.spice
.include build/primitives/nmos_array_minimum.spice
.include build/primitives/nmos_array_maximum.spice
.include build/primitives/pmos_array_small.spice
.include build/primitives/pmos_array_medium.spice
.include build/primitives/pmos_array_large.spice
.include build/primitives/pmos_array_minimum.spice
.include build/primitives/pmos_array_long.spice
.include build/primitives/pmos_array_maximum.spice
.options num_threads=1

* Bias every device at |Vgs| = |Vds| = 0.8 V
* Each array drives all its devices in parallel, and beside it a single device of the same total
* width and finger count sits directly on the sources. Every drain has a sense source of its own.
vdn dn 0 0.8
vgn gn 0 0.8
vsp sp 0 1.2
vdp dp 0 0.4
vgp gp 0 0.4

* NMOS arrays
vnmos_array_small dn nmos_array_small_d 0
xnmos_array_small nmos_array_small_d gn nmos_array_small_d gn 0 0 nmos_array_small
vref_nmos_array_small dn ref_nmos_array_small_d 0
xref_nmos_array_small ref_nmos_array_small_d gn 0 0 sg13_lv_nmos w=4u l=0.13u ng=4

vnmos_array_medium dn nmos_array_medium_d 0
xnmos_array_medium nmos_array_medium_d gn nmos_array_medium_d gn 0 0 0 nmos_array_medium
vref_nmos_array_medium dn ref_nmos_array_medium_d 0
xref_nmos_array_medium ref_nmos_array_medium_d gn 0 0 sg13_lv_nmos w=16u l=0.25u ng=8

vnmos_array_large dn nmos_array_large_d 0
xnmos_array_large nmos_array_large_d gn nmos_array_large_d gn 0 0 nmos_array_large
vref_nmos_array_large dn ref_nmos_array_large_d 0
xref_nmos_array_large ref_nmos_array_large_d gn 0 0 sg13_lv_nmos w=64u l=0.5u ng=32

vnmos_array_minimum dn nmos_array_minimum_d 0
xnmos_array_minimum nmos_array_minimum_d gn nmos_array_minimum_d gn 0 0 nmos_array_minimum
vref_nmos_array_minimum dn ref_nmos_array_minimum_d 0
xref_nmos_array_minimum ref_nmos_array_minimum_d gn 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=4

* The 249 um gates of both maximum cells keep the same bias, since it sets voltages and not a
* current. They carry 6.6 uA (NMOS) and 0.59 uA (PMOS) at tt.
vnmos_array_maximum dn nmos_array_maximum_d 0
xnmos_array_maximum nmos_array_maximum_d gn 0 0 nmos_array_maximum
vref_nmos_array_maximum dn ref_nmos_array_maximum_d 0
xref_nmos_array_maximum ref_nmos_array_maximum_d gn 0 0 sg13_lv_nmos w=20.47u l=249.12u ng=2

* PMOS arrays, sources and bodies on the supply, drain current out of the cell
vpmos_array_small pmos_array_small_d dp 0
xpmos_array_small pmos_array_small_d gp pmos_array_small_d gp sp sp pmos_array_small
vref_pmos_array_small ref_pmos_array_small_d dp 0
xref_pmos_array_small ref_pmos_array_small_d gp sp sp sg13_lv_pmos w=4u l=0.13u ng=4

vpmos_array_medium pmos_array_medium_d dp 0
xpmos_array_medium pmos_array_medium_d gp pmos_array_medium_d gp sp sp sp pmos_array_medium
vref_pmos_array_medium ref_pmos_array_medium_d dp 0
xref_pmos_array_medium ref_pmos_array_medium_d gp sp sp sg13_lv_pmos w=16u l=0.25u ng=8

vpmos_array_large pmos_array_large_d dp 0
xpmos_array_large pmos_array_large_d gp pmos_array_large_d gp sp sp pmos_array_large
vref_pmos_array_large ref_pmos_array_large_d dp 0
xref_pmos_array_large ref_pmos_array_large_d gp sp sp sg13_lv_pmos w=64u l=0.5u ng=32

vpmos_array_minimum pmos_array_minimum_d dp 0
xpmos_array_minimum pmos_array_minimum_d gp pmos_array_minimum_d gp sp sp sp pmos_array_minimum
vref_pmos_array_minimum ref_pmos_array_minimum_d dp 0
xref_pmos_array_minimum ref_pmos_array_minimum_d gp sp sp sg13_lv_pmos w=1.2u l=0.13u ng=4

vpmos_array_long pmos_array_long_d dp 0
xpmos_array_long pmos_array_long_d gp sp sp pmos_array_long
vref_pmos_array_long ref_pmos_array_long_d dp 0
xref_pmos_array_long ref_pmos_array_long_d gp sp sp sg13_lv_pmos w=20u l=1u ng=4

vpmos_array_maximum pmos_array_maximum_d dp 0
xpmos_array_maximum pmos_array_maximum_d gp sp sp pmos_array_maximum
vref_pmos_array_maximum ref_pmos_array_maximum_d dp 0
xref_pmos_array_maximum ref_pmos_array_maximum_d gp sp sp sg13_lv_pmos w=20.47u l=249.085u ng=2

.control
set numdgt=12
op

* Print each array's drain current and its reference device's
foreach cell nmos_array_small nmos_array_medium nmos_array_large nmos_array_minimum nmos_array_maximum pmos_array_small pmos_array_medium pmos_array_large pmos_array_minimum pmos_array_long pmos_array_maximum
  let {$cell}_idsat_array_ma = 1000 * v{$cell}#branch
  let {$cell}_idsat_ref_ma = 1000 * vref_{$cell}#branch
  print {$cell}_idsat_ref_ma {$cell}_idsat_array_ma
end
.endc

.end
