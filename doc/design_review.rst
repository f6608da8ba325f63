Design review
=============

The VGA and the Babka primitives are built to the Babka architecture, which already holds the fix of every finding below. This table keeps each finding with the test or run that must cover it and the state of that test or run. The shared-diffusion MOS array, the current mirror, the differential pair, the guard rings and the resistor and capacitor arrays are built so far, so most rows wait for their part, and each such part is listed on signoff/pending with its reason.

Severity is serious where the finding would let a part fail the specification's limits or pass a check it should fail, and minor otherwise.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 18 12

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - The degeneration factor charged the whole MR resistance to each side and left out the body effect, so the null of the subtracting cell fell inside the control range and a clamp kept too little gain.
     - serious
     - x = (g_a + g_mb) R_MR/2 with the output-conductance correction. The degenerated pair, which has no null, is the starting candidate. If the subtracting cell returns, its clamp sits between the bottom setting and the null, 5 sigma of the MR-to-replica offset clear of the null.
     - Sizing test of the transconductance against ngspice at every corner. The ac post script reports an error on any phase inversion of the 100 MHz gain, with a test case.
     - not built yet: listed in signoff/pending
   * - 2
     - The gain budget came from a probe off the control law, and the subtracting cell with bleed loads fell far short of the top gain.
     - serious
     - The degenerated pair with the whole law in the converter became the starting point. The budget was rebased on transistor sinks, bleeds and a 30% capacitance allowance, with separate rows for the two cells. The topology comes back for review if the budget does not close.
     - Sizing report at ss_hot with transistor sinks, and its ngspice comparison.
     - not built yet: listed in signoff/pending
   * - 3
     - The load current was the small difference of mirrored tail and bleed currents, so it moved strongly with corner and mismatch, and a starved cross-coupled load could latch.
     - serious
     - A common-mode loop senses the outputs through rppd resistors and drives the bleed gates. The load current must stay within 25% of its design value, and each cell's net output conductance must stay positive with 30% margin.
     - Operating-point test of the load current at three corners, the crossing study, and a start-up and loop-stability run at ff_cold.
     - not built yet: listed in signoff/pending
   * - 4
     - The headroom rows conflicted: the input device needs more gate voltage at slow corners than the common-mode window allowed, and DC coupling moved the second cell's law with the first cell's output common mode.
     - serious
     - The input common mode comes from a replica of M1 at its tail density plus 0.2 V. The cells are AC-coupled, with bias resistors to one V_icm node. Every sink keeps Vds at least Vdsat + 50 mV slow and cold at 1.14 V, and the two cells' input common modes agree within 5 mV.
     - Headroom table of the sizing report at every corner and crossing, and the operating-point test.
     - not built yet: listed in signoff/pending
   * - 5
     - With the Taylor approximation I and a control linear in vctl, the law error of two cells used up most of the 1 dB.
     - serious
     - The converter carries the law through an approximation-II servo on a replica of the half-circuit, and the 1 dB is split between law, response, corner tracking and mismatch.
     - The ac bench's lin_error at every corner and over 30 samples, and the sizing's law against ngspice.
     - not built yet: listed in signoff/pending
   * - 6
     - A dummy tied to the rail but sharing diffusion with a signal net stays in the extracted netlist, so no independent schematic can match it.
     - serious
     - A dummy beside a net that is not the rail stands on its own diffusion with every terminal on the rail. Neither the schematic nor the Python reference lists dummies.
     - signoff lvs on every primitive and on the VGA, and the Python reference test.
     - MOS arrays, mirrors, pairs, resistor arrays and capacitor arrays: signoff lvs and the Python reference test (resistor dummies have both heads on sub, capacitor dummies both plates on vss, and LVS drops them); the VGA not built yet
   * - 7
     - Extraction with capacitance only hides the straps' resistance, so the MOS array's current loss, the mirror's ratio error and the pair's offset read zero whatever the wiring.
     - serious
     - parasitics = "rc" on every primitive. The plan first kept "c" on the rppd and cap_cmim arrays, which case 7.2 showed wrong, and the Babka architecture now extracts every primitive with resistance.
     - A printed loss compared with strap resistance times current times gm/Id.
     - MOS arrays, mirrors and pairs: parasitics rc; the mos bench with its hand-calculation test, the mirror bench with tests/python/test_mirror_extracted.py, and the pair bench, whose stand-in test moves the offset by I R (gm + gmb + gds) / gm for 2 ohm in either source. Resistor and capacitor arrays: parasitics rc, see case 7.2
   * - 8
     - Faults that remake the schematic and the layout would be judged on a stale klayout-pex netlist, and a silent fallback to Babka's RC netlist would turn a failed extraction into a pass.
     - serious
     - The extracted netlist is named once in signoff/vga.toml and remade by the same make target in every fault's build. A failing klayout-pex run fails CI, and a change of extractor is a change of the Babka architecture.
     - The two spec faults in signoff run.
     - not built yet: listed in signoff/pending
   * - 9
     - The bandwidth was referred to the 100 MHz gain while the gain rows read 1 GHz, so a peaked response passed both the bandwidth and gain_top.
     - serious
     - The bandwidth ends at the first frequency above 100 MHz where the gain leaves +/-3 dB of its 100 MHz value, and the peaking of every setting is printed.
     - Post-script tests just past +3 dB of peaking and just past -3 dB of droop.
     - not built yet: listed in signoff/pending
   * - 10
     - A mirror with one diode strap per reference finger keeps its net when one strap is cut, so LVS passes the fault.
     - minor
     - The diode connection is one strap, and the fault deletes it.
     - Fault open_mirror_strap.
     - caught by signoff lvs of mirror_large
   * - 11
     - The pair primitive had one source port, so it could not build M1 and M3 with MR between their sources.
     - minor
     - Joined or separate sources are a parameter of the pair.
     - The pair at three sizes in each form.
     - six pair cells pass signoff drc, lvs, pex and lef
   * - 12
     - Separate contact squares never form a closed loop, so a rule asking for a closed contact loop fails every clean ring.
     - minor
     - Diffusion and Metal1 must each close, and neighbouring contacts may be at most twice the generator's contact pitch apart.
     - Ring-check tests: a closed ring, a gap one grid step wide, and a contact gap just past the limit.
     - ``babka check-rings`` and the cases of crates/babka/tests/ring_check.rs: closed rings of both kinds, diffusion and Metal1 gaps of 5 nm, a contact gap at 0.680 um (passes) and at 0.685 um (fails), and the fault ring_gap
   * - 13
     - LVS on the kit's KLayout deck is required, while signoff extracts with Magic first.
     - minor
     - No fix. LVS is signoff's check, and on IHP it uses the kit's deck as the second extractor, so the project runs no LVS of its own.
     - signoff lvs.
     - MOS arrays, mirrors and pairs: signoff lvs. Guard rings: signoff lvs cannot judge a cell without devices, so the rows stand on signoff/pending with a 'tool:' reason (finding D2). The other parts are not built yet and are listed in signoff/pending
   * - 14
     - The CI budget nearly filled the 60 minutes before the mismatch runs of the pair and the mirror were counted.
     - minor
     - The budget is 45 minutes with those runs counted, and the measured step times go in the README.
     - The step times that .ci/run prints, given in each closing note.
     - .ci/run prints its step times. The run of commit a72479d on 2 cores took 204 s with the mirror and pair mismatch runs, and the README gives its steps
   * - 15
     - Shorting Rg costs only part of the bandwidth, so the fault is caught only if the design's worst bandwidth lies close to the limit.
     - minor
     - No fix, because the design is not weakened to catch a fault. The sizing report records the bandwidth with Rg shorted, and a fault the design survives stays listed as a miss.
     - Fault shorted_gate_resistor.
     - not built yet: listed in signoff/pending
   * - 16
     - Near the null the -3 dB measure finds no crossing, and signoff voids a run on a failed measure.
     - minor
     - The bandwidth is computed for in-window settings only, and an in-window setting with no crossing below 30 GHz is an error.
     - Post-script test.
     - not built yet: listed in signoff/pending
   * - 17
     - The P1dB setting nearest 0 dB had no tie-break, and the S11 middle setting was not defined.
     - minor
     - P1dB is taken at the in-window setting nearest 0 dB (the lower vctl on a tie), and S11 over every in-window setting.
     - Post-script tests with unequal values in both orders.
     - not built yet: listed in signoff/pending
   * - 18
     - In plain ngspice, alterparam with reset draws new mismatch at every control setting, so a home-made Monte Carlo mixes samples.
     - minor
     - Monte Carlo runs through signoff, which keeps a sample's mismatch across alterparam and reset.
     - signoff sim with samples.
     - not built yet: listed in signoff/pending
   * - 19
     - The gain spread at the middle setting over mismatch exceeds the stretch row.
     - minor
     - No fix now. It is a stretch row and stays printed.
     - Stretch row gain_spread.
     - not built yet: listed in signoff/pending
   * - 20
     - With transistor sinks the source nodes carry enough capacitance that the degeneration falls with frequency: the gain floor rises, low settings peak past +3 dB before 1.4 GHz and the law error grows. A larger sink meets the sink rule but raises the floor further.
     - serious
     - The core is no longer fixed. The candidates are listed with their weaknesses, and the hand sizing settles the core against two added rows: each cell's floor at least 4 dB below its share of the window bottom, and the lowest in-window setting within +3 dB of its 100 MHz gain up to 1.4 GHz. The choice must pass a second review before layout.
     - Sizing report with transistor sinks and the allowance at every corner, and the ac bench.
     - not built yet: listed in signoff/pending
   * - 21
     - At the slow-cold crossing the input pair leaves saturation, its output conductance rises and the top gain falls.
     - serious
     - The sink rule covers M1 and M3 at every control setting, and the budget is shown at the slow-cold crossing as well as at ss_hot.
     - The crossing study, and the operating-point test at the slow-cold crossing.
     - not built yet: listed in signoff/pending
   * - 22
     - The offset of a small replica moves the whole law under mismatch.
     - serious
     - A budget row requires every sample's window to cover -10 dB to +10 dB inside the converter's range, and the replica current counts in the supply budget.
     - gain_top_mc, gain_bottom_mc and lin_error_mc over 30 samples.
     - not built yet: listed in signoff/pending
   * - 23
     - A converter that tracks M1 through its replicas restores most of a halved input pair, so the fault may be caught only at ss_hot.
     - minor
     - No weakening of the design. The replicas are derived from M1 in sizes.toml, the fault runs gain_top at all three corners, and the sizing report records the halved-pair top gain at ss_hot. A fault the design survives stays listed as a miss.
     - Fault halved_input_pair.
     - not built yet: listed in signoff/pending
   * - 24
     - The overdrive of MR at the top of the control range is close to zero at every corner, so a rule of positive overdrive cannot hold, and strap resistance beside MR lowers the top gain.
     - serious
     - The overdrive rule is replaced by a bound of 0.1 dB per mV on the gain's sensitivity to the control device's threshold, per cell. The VGA is extracted with resistance and capacitance.
     - Sizing report, and klayout-pex in RC mode.
     - not built yet: listed in signoff/pending
   * - 25
     - The approximation-II slope lacked its 1 + k factor, the error split left out the response between 100 MHz and 1 GHz, and the servo's loop transconductance varies widely over the control range.
     - minor
     - The slope is exp(-4 a v/(1 + k)). The 1 dB is split as law 0.1 dB, response 0.3 dB, corner tracking 0.3 dB and mismatch 0.2 dB. The loop's phase margin is checked at the lowest setting of the law and its settling at the top.
     - Sizing report.
     - not built yet: listed in signoff/pending
   * - 26
     - The stretch row gain_spread is out of reach for the servo candidate.
     - minor
     - No fix now. It is a stretch row and stays printed.
     - Stretch row gain_spread.
     - not built yet: listed in signoff/pending

Cases of issue 7
----------------

Issue 7 holds two cases from a second reading of the plan and the specification. Nothing was simulated for them, and both parts are not built yet, so each case is carried as a rule for its part and is to be shown by the shortest simulation once the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - Case
     - Failing case
     - Rule to be built
     - Status
   * - 7.1
     - No check ties the -10 dB to +10 dB window to vctl from 0.2 V to 1.0 V, or fixes that the gain rises with vctl. The ac bench sweeps to 1.2 V, so a law that drops 3 dB still passes gain_top there while the gain at 1.0 V is short of +10 dB, and lin_error fits a new line to each run. A law that falls with vctl passes every row.
     - The gain rises with vctl. In every corner and mismatch sample the ac bench reports an error unless the interpolated gain is at most -10 dB at vctl = 0.2 V and at least +10 dB at vctl = 1.0 V, and unless the gain rises with vctl.
     - not built yet: the rows gain_at_vctl_low, gain_at_vctl_high and their mismatch forms stand in signoff/vga.toml and on signoff/pending
   * - 7.2
     - The resistor_ratio_error row cannot see wiring resistance when the rppd arrays are extracted with capacitance only, so it passes with any routing.
     - The rppd arrays are extracted with "rc" too. If signoff cannot do so, the row stays on signoff/pending with a 'tool:' reason, and an own check computes each resistor's wire and via resistance.
     - Built. Magic extracts the rppd arrays with their wire and via resistance (179 wiring resistors in resistors_large), so no 'tool:' row and no own wire check were needed. The wiring adds about 1.15 ohm to each 263 ohm resistor of resistors_large at tt, and the row resistor_ratio_error prints at most 0.0108 % (resistors_large at ff_cold) in the `signoff sim` run of the resistors bench on commit 56680ae.

Findings while building the MOS array
-------------------------------------

These cases came up while the MOS array was built and checked. Each was fixed in the generator, and none needed a change of the Babka architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With one Via1 and a 0.16 um Metal1 strap per source column, nmos_array_large lost 3.26 % of its current at ff_cold against the specification's 3 %. A via of the kit's extraction is about 9 ohm, so the vias dominated the strap resistance.
     - serious
     - Source and drain straps widen below the diffusion to the wide-metal spacing of their neighbours and land on the Metal2 strap through a Via1 array. The loss fell to 1.85 % at ff_cold.
     - The row mos_idsat_loss at three corners, and the hand calculation of tests/python/test_mos_extracted.py.
   * - B2
     - In a probe array of 5 um fingers with 2 um straps, the widened straps ran parallel to the body tie at the minimum Metal1 spacing, and the kit's deck reported M1.e (0.22 um beside wide metal).
     - serious
     - The body tie keeps the wide-metal spacing from the straps.
     - The cell pmos_array_long in signoff drc.
   * - B3
     - A finger wide enough puts the far end of the device diffusion beyond the latch-up distance of 20 um from the body tie (LU.a, LU.b), and the generator drew such an array.
     - serious
     - The generator refuses the design and names the rule. A one-off run showed a 16.65 um finger, whose far end lies 19.995 um from the tie, clean in the kit's deck. That run is not part of CI.
     - cargo test fingers_beyond_latch_up_reach_are_refused (16.7 um is refused).
   * - B4
     - lef21 writes the MACRO line with a semicolon, which LEF readers, lef21 among them, refuse.
     - minor
     - Babka rewrites that line before the LEF is written.
     - cargo test lef_reads_back_with_the_outline_size.

Findings while building the mirror and the pair
-----------------------------------------------

These cases came up while the current mirror and the differential pair were built and checked.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A pair whose second row is only the first row mirrored keeps A's drain track nearer the diffusion in both rows, so A and B see different strap resistance and the pair has a systematic offset. Found by reasoning while the layout was planned, not by a run.
     - serious
     - The upper row is the lower row turned by 180 degrees with A and B exchanged, in its pattern (BAAB over ABBA), its track order and the side of its Metal3 joins. A's pins lie on the lower row and B's on the upper row, and joined sources take their pin at the centre. The sign-off run prints an offset of 0.0256 uV at tt.
     - The row pair_offset, and the rotation test of crates/babka/tests/mirror_pair.rs.
   * - C2
     - With the pin ref on the gate track, the reference current would flow along that track to the diode strap, so gates on either side of the pin would see different voltages. Found by reasoning.
     - minor
     - The pin ref sits on the reference drain track, and the gate track carries no DC current.
     - The row mirror_ratio_error (0.0128 % at tt).
   * - C3
     - signoff counts a DRC item that its clean run lacks only when that run has no errored item. The cells not built yet error there, so the Act.b failures of the fault narrow_pair_spacing, which appear as new items, are not counted as a catch.
     - minor
     - No fix in the project, because the rule is signoff's. The fault stood on signoff/pending with a 'tool:' reason until the tiler's stage cells were built. Since then the clean run has no errored item, signoff catches the fault by drc:pair_separate_small/Act.b (8 places, in the sign-off run of the stage cells on commit c4c0177 with the pending rows of the stage removed), and the pending row is gone.
     - The faults check of signoff run, and tests/python/test_fault_patches.py.
   * - C4
     - The symmetric pair prints an offset of 0.0256 uV, which signoff takes for a figure that lacks its unit prefix.
     - minor
     - The pair bench lists offset_abs_uv under as_printed. The stand-in test shows that 2 ohm in one source gives 1391 uV, so the figure is in microvolts.
     - tests/python/test_pair_bench.py.
   * - C5
     - Over 30 mismatch samples at tt the mirror's ratio error has a standard deviation of 2.68 % against 0.5 %, and the pair's offset 2.64 mV against 1 mV.
     - minor
     - No fix now. Both are stretch rows, which stay printed as missed. The mirror would need about thirty times its gate area by a Pelgrom estimate, and the pair's size is set by the VGA's gain and bandwidth.
     - The stretch rows mirror_ratio_spread and pair_offset_spread.
   * - C6
     - A Metal3 strap as narrow as its Via2 (0.2 um) that ends flush with the Metal2 track encloses the via by 5 nm on every side, and the kit's deck reports M3.c1, which asks for 50 nm on two opposite sides. The probe cells mirror_minimum and pair_minimum showed it; the wider straps of the other cells hide it at their sides.
     - serious
     - Every Metal3 join runs 50 nm past the outer edge of both tracks it joins.
     - The rule-corner cells mirror_minimum, pair_minimum and pair_pmos in signoff drc, and cargo test via2_keeps_its_endcap_in_both_metals, which fails on the generator without the fix.

Findings while building the guard rings
---------------------------------------

These cases came up while the substrate and n-well guard rings and the ring-closure check were built and checked.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - An n-well ring with an NWell band 0.62 um (NW.b) from its interior was drawn round pmos_array_minimum, and the kit's deck reported NW.b1 (1.8 um of PWell between NWells of different nets) and NBL.d (2.2 um). The PMOS array's well is a net of its own until the level above ties it to vdd.
     - serious
     - The band n-well ring keeps NW.e + NW.b1, 2.04 um, between its diffusion and the interior. NBL.d holds then too, because the deck derives nBuLay 1 um (NW_NBL) inside every wide NWell; the first fix took NW.e + NBL.d, 2.44 um, until the independent review of this change pointed to that derivation. For PMOS parts that share the ring's well, ``well = "filled"`` draws one NWell over the band and the interior, with 0.22 um of space.
     - tests/python/test_ring_enclosure.py, which runs the kit's DRC deck over nine primitives in the corners of their rings and finds no violation.
   * - D2
     - signoff's analog lvs fails every schematic without a device ("the schematic holds no device"), and a guard ring holds none. The kit's KLayout LVS deck, run on ring_sub_small outside CI, extracted no circuit and reported that the netlists do not match.
     - minor
     - No fix in the project, because the rule is signoff's. The lvs rows of the ring cells stand on signoff/pending with a 'tool:' reason. ``babka check-rings`` stands in: it requires the port label of the ring's kind on the ring's closed Metal1.
     - ``make check-rings`` on all six ring cells, and the ring-check cases substrate_labelled_vdd and ring_shorted_to_vdd.
   * - D3
     - The first form of the ring check counted every contact on the diffusion, so a ring whose contacts never reached its Metal1 passed (case contacts_off_metal).
     - minor
     - Only contacts centred on the ring's Metal1 over its diffusion are counted.
     - The ring-check case contacts_off_metal.
   * - D4
     - Three ring-check cases are judged wrongly. A label on the far end of a Metal1 strap, more than 1 um from the ring, is not found (label_on_far_strap). A closed ring with a stub of diffusion is not a rectangle, so its contacts are not judged and it is reported open (ring_with_stub). A gap in the diffusion alone is reported as open Metal1 too (diffusion_gap_metal_whole).
     - minor
     - No fix yet. Each errs towards reporting a ring open, never closed, and Babka's own rings have none of these shapes. The cases stay in as listed misses.
     - The listed misses of crates/babka/tests/ring_check.rs, which the test prints.
   * - D5
     - An independent review of the ring change (given only the Babka architecture, the locked limits and the change) raised five points that fall on later parts. The NWell of a ring or a PMOS array comes within 0.34 um of its outline, so neighbours with wells on other nets need well-aware spacing. A ring holds no device, so LVS of a block cannot tell whether it is wired, and a ring joined only by its label would pass. Nothing keeps NMOS parts out of a filled ring. The latch-up rules LU.a and LU.b are not run over a part in the middle of a large ring. A band n-well ring spends 2.04 um per side even round NMOS parts alone, where 0.55 um (NW.e + NW.d) would do.
     - serious
     - No fix in the primitives. The tiler's issue takes the spacing between wells, a proof through metal that every ring reaches its port, and the contents of a filled ring. The VGA needs no band n-well ring, so its area is left as it is. The review's point that the ring check ignores pSD and NWell does not hold: ring diffusion is taken as Activ under pSD outside NWell, or in NWell without pSD, so an implant gap opens the ring (case implant_gap_5nm) and a ring without its implant is not found at all, which exits with status 2 (a one-off run on ring_sub_small with its pSD deleted printed "no guard ring found in ring_sub_small"; it is not a CI case).
     - The tiler's issue, still open, and the ring-check case implant_gap_5nm.

Findings while building the resistor and capacitor arrays
---------------------------------------------------------

These cases came up while the rppd resistor array and the cap_cmim capacitor array were built and checked.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - Parallel segments fed from one end of their tracks see less track resistance near the pins. The two resistors of an interleaved pattern sit at different places along the tracks, so their wiring would differ. Found by reasoning while the layout was planned, not by a run.
     - serious
     - Pin a sits at the left end of each resistor's upper track and pin b at the right end of its lower track, and every track spans all active segments, so the path through any segment has the same length of track.
     - cargo test parallel_resistors_are_fed_from_opposite_ends, and the row resistor_ratio_error (at most 0.0108 %, resistors_large at ff_cold).
   * - E2
     - With the resistors' tracks in the same order above and below the row, one resistor would reach both its tracks by the short stubs and the other by the long ones. Found by reasoning.
     - minor
     - The tracks lie in opposite orders above and below, so every resistor has one near and one far stub.
     - The same cargo test, which checks the order.
   * - E3
     - capacitors_large in the pattern 1221 gave a ratio error of 0.10 % at ff_cold in a one-off run of the capacitors bench on the extracted cell, outside CI. Only capacitor 2 had two of its own columns side by side, and their plates couple across the gap into its own capacitance.
     - minor
     - The pattern 12212112 gives each capacitor one pair of neighbouring own columns and, with the mirrored exits, makes the layout map onto itself under a turn of 180 degrees with the capacitors exchanged. The two capacitances now agree to twelve digits.
     - The row capacitor_ratio_error (0 at all three corners), and the stand-in tests of the bench, which show a 1 % difference in either sign.
   * - E4
     - A hand calculation of an rppd segment with the width of the kit's PCell (w + 6 nm) lies 0.29 % above ngspice, because the kit's rppd subcircuit widens the segment by 6 nm and its r3_cmc card by another 6 nm.
     - minor
     - The hand model takes w + 12 nm and agrees with ngspice to 1e-6.
     - tests/python/test_resistors_bench.py, test_kit_resistance_matches_hand_calculation.
   * - E5
     - The Babka architecture gives the capacitor array the ports top and bottom of each capacitor only, but its dummies must sit on a rail for LVS to drop them.
     - minor
     - The array has a port vss when it has dummies, and both plates of every dummy are on it. It has no substrate tie, so its extracted netlist names the substrate under it as a node of its own, which the tiler's issue must tie in a block.
     - signoff lvs of the four capacitor cells, the reference case capacitors_missing_vss, and the tiler's issue, still open.
   * - E6
     - A column of one unit has no gap between its MIMs for the TopVia2 that lifts the top plate to its strap.
     - minor
     - TopVia2 sits over every unit, stacked on the Vmim cuts, which the kit's deck and Magic accept. Units below 1.78 um, where the top plate cannot hold a TopVia2 (TV2.c), are refused.
     - capacitors_small (one unit per column) and capacitors_minimum (1.78 um units) in signoff drc and lvs, and the refusal case cap_no_topvia2.
   * - E7
     - The kit's deck did not flag a 7.8 um TopMetal2 strap with a 51.4 um parallel run against the recommended rule TM2.bR (5 um space beside straps wider than 5 um), in a probe array outside CI.
     - minor
     - The generator follows the written rule and keeps every TopMetal2 strap at most 5 um wide.
     - cargo test top_metal2_straps_keep_to_the_recommended_width.

Findings of the review of the primitive benches
-----------------------------------------------

The review of the mirror, pair, rings and passive arrays ran the benches on copies of the extracted netlists with faults planted, and recomputed every printed figure by hand. These are the cases that the benches could not see, and the ones found while they were repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The kit's models have no process gradient, so the pair bench sees only unequal wiring. A pair drawn as a MOS array with all A fingers on one side read -49.6 uV, and an interleaved AABB pair -34.2 uV, both far inside the 500 uV row. No check proved common centroid.
     - serious
     - python/centroid.py reads the drawn GDS with klayout.db, finds the matched devices by connectivity from the port labels, and fails any cell that Babka draws as common-centroid when its centroids lie more than 10 nm apart. It runs in `make check`.
     - `make centroid` (18 cells required, every one at 0.0 nm), and tests/python/test_centroid.py, where the two broken pairs read 8670 nm and 1530 nm and fail, and mirror_large's centroids equal the hand calculation.
   * - F2
     - With a1 and a2 both at 0.1 V and the current sensed at b, a dummy from a1 to the substrate or a dummy bridging a1 to a2 left the resistor figure unchanged. Only LVS guarded them.
     - serious
     - Every port of each resistor array sits at its own voltage (0.4, 0.2, 0.3 and 0.1 V, sub at 0 V), the current is sensed at both heads of each resistor, and the figure is the worst ratio error over the four pairs of heads.
     - The stand-ins leak_a1_sub (-20.000 %) and bridge_a1_a2 (-11.765 %) of tests/python/test_resistors_bench.py, each equal to its hand calculation.
   * - F3
     - Each bench measured only the largest cell of its kind, so the PMOS arrays and mirrors, the joined and PMOS pairs, the series resistor arrays and capacitors_minimum were never measured, and the capacitor post could read only two capacitors.
     - serious
     - Each of the mos, mirror, pair, resistors and capacitors benches instantiates every signed-off cell of its kind and reports the worst magnitude, naming the cell. The signed figure of the mismatch rows stays on the largest cell.
     - The rows mos_idsat_loss (worst nmos_array_medium, 2.131 % at ff_cold), mirror_ratio_error (worst mirror_minimum, 0.0367 % at ff_cold), pair_offset (worst pair_separate_medium, 0.0498 uV), resistor_ratio_error (worst resistors_large, 0.0108 %) and capacitor_ratio_error (worst capacitors_small, 0.178 %), and the worst-pick tests of each bench in both orders.
   * - F4
     - Post cases were missing: the mirror's -0.99 %, resistance in its reference source, swapped ports, a broken design file; the pair's -499 uV, columns out of order, a flat current, a nan, a falling vid and an ngspice error in run.log; the capacitors' dropped unit, floating plate and swapped plates.
     - minor
     - Each case is under tests/cases with its test. A swapped ref and out on a 1:1 mirror is the same circuit, and swapped plates of one capacitor give the same capacitance, so these three cases are listed misses that only LVS can see.
     - tests/python/test_mirror_bench.py, test_pair_bench.py and test_capacitors_bench.py, with the misses as strict xfails.
   * - F5
     - ngspice prints figures after an operating point that it did not solve. A capacitor with a floating top plate printed 680.96 fF after a singular-matrix warning, and a post would have passed it.
     - serious
     - bench_post.check_log refuses a log with an ngspice error, a singular matrix, failed gmin or source stepping, a transient op or an iteration limit, and every post calls it.
     - tests/python/test_bench_post.py and the floating-plate stand-in of tests/python/test_capacitors_bench.py.
   * - F6
     - The mismatch draws of a sample depend on every device in the deck, so the stretch figures moved when the benches gained cells (mirror sigma 2.68 % to 2.74 %, pair sigma 2.64 mV to 2.98 mV). With 30 samples a sigma is known to about 13 %.
     - minor
     - None needed. Both rows stay missed stretch rows, and the README gives the new figures.
     - The rows mirror_ratio_spread and pair_offset_spread in every sign-off run.


Findings of the review of the design inputs and the ring check
--------------------------------------------------------------

The review fed malformed design files to every primitive kind and damaged copies of the rings to the ring check. The old behaviour of each case below was taken from a run of the old binary (1c0776b) under a 4 GB address-space limit and a 25 s time-out. The new behaviour is from cargo test on the commit that fixed it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Nothing bounded a length or a count. A finger width of 1e9 um, a segment length of 3e6 um, a ring band of 1e9 um, units of 100000000 or 100000000 dummies ran out of memory after up to 6 s, a ratio of 9223372036854775807 panicked at an index out of bounds, and counts near the largest integer panicked with a capacity overflow.
     - serious
     - Every length is bounded at 1000 um (a ring band at 10 um) and every count at 1000 as it is read. The fingers of a row, the segments of a resistor row and the units of a capacitor array are bounded at 1000, and the gates, segments or MIMs alone must fit within 1000 um, all before anything is drawn. The drawn outline is held to 1000 um each way before any view is written.
     - The cases of crates/babka/tests/errors.rs lengths_past_their_bound_are_refused, counts_past_their_bound_are_refused and rows_at_and_past_the_finger_bound (1000 fingers build, 1002 are refused), and the unit tests of crates/babka/src/input.rs.
   * - G2
     - A length less than half a nanometre off the grid was rounded and built on every kind (0.5001, 1.0001, 4.0001 and 5.5001 um), and a ring interior of 0.0001 um was rounded to nothing and built without an interior.
     - serious
     - A length that is not a whole number of nanometres is refused under the kit rule grid, before the 5 nm check, and a ring interior below one placement step (0.5 um) is refused.
     - lengths_off_the_nanometre_are_refused_on_every_kind and ring_interior_below_one_placement_step_is_refused.
   * - G3
     - A ring interior of 2.2e6 um gave a GDS whose coordinates wrapped round the 32-bit range while its LEF gave the true size.
     - serious
     - The bounds of G1 keep every coordinate below 1 mm. The GDS writer refuses a coordinate outside the 32-bit range instead of wrapping it.
     - outline_at_the_bound_builds_and_past_it_is_refused (a 998 um interior builds a 1000 um outline whose largest GDS coordinate is 1000000 nm, and 998.5 um is refused) and the unit test coordinates_at_the_edge_of_the_gds_range.
   * - G4
     - Errors named the wrong key or printed false numbers. Straps of 6 um on mirror_small were refused under finger_width (LU.b), a unit height of 1500 um under unit_width (MIM.g), a unit of 1e9 by 1e9 um reported an area of 2003764205206.9 um2 from an overflowing product, and an interior of 1e300 um offered -9223372036854775616 nm as the nearest grid value.
     - minor
     - The latch-up error names whichever of the fingers and the straps below them makes the larger part of the distance, and gives both parts. MIM.f names the shorter side and MIM.g the longer. Lengths are bounded before they are converted, and a large value is printed as written (1e300 um).
     - the_key_that_breaks_a_rule_is_named, with the MIM.g case in both orders of width and height. The 19715 nm that mirror_wide_strap reports below its fingers equals a hand calculation from the kit's rules: three 6 um tracks at a pitch of 6.5 um from -3.5 um, Via1 arrays of 15 rows whose Metal1 ends at -19.515 um, the wide Metal1 space of 0.22 um, and the tie's Metal1 inset of 0.02 um.
   * - G5
     - With a folder in the place of out/ring_sub_small.lef, babka build exited 1 but left a new .gds and .spice in out/.
     - minor
     - The places of all three views are checked before any is written, and a rename that fails removes the views already renamed. The second path was not run by any test, because a failing rename after the check passes needs a change to the folder between the two.
     - a_folder_in_the_place_of_a_view_leaves_no_view.
   * - G6
     - The ring check read the labels of every structure it flattened. A substrate ring strapped to the body tie of a MOS array read "labels b vss" and was called open, so every tiled block that ties its arrays' bodies to its ring would fail the same way.
     - serious
     - Only the labels placed in the checked cell count, since a placed structure's label names its own net. A ring whose only label lies in a placed structure reads "no label", so the block must label its ring itself.
     - The ring-check cases ring_strapped_to_body_tie, ring_round_pair and ring_round_pmos_array (each read "labels b vss" or "labels b vdd" and exit status 1 before the fix, and are closed now), label_in_subcell_only and nwell_label_in_subcell_only (closed before, open now), and the test only_labels_of_the_top_cell_are_marked_top.
   * - G7
     - The substrate ring of each resistor array carries the port sub by design and was called open ("label sub (expected vss)"). CI never saw it, because ``make check-rings`` ran only over the cells named ring_*.
     - serious
     - ``babka check-rings`` takes ``--port KIND=NAME`` for a kind of ring whose port a cell names otherwise. ``make check-rings`` finds the cells of the ring and resistor primitives in their design files and passes ``--port substrate=sub`` to the resistor arrays.
     - ``make check-rings`` on six ring cells and four resistor arrays, the cargo tests every_design_with_a_ring_is_closed and designs_without_a_ring_hold_none, and the cases resistors_port_sub (exit status 2 before the fix, as --port was unknown), resistors_default_port, nwell_port_given, port_of_other_kind and nwell_port_of_other_kind.
   * - G8
     - pSD removed from the outer half of a substrate ring's band, or NWell from that of an n-well ring, left the inner half closed, and the ring was reported open only because its contacts could not be judged ("ring not rectangular"). The report did not name the implant.
     - minor
     - Activ joined to a ring that is not tap of its kind is reported after the diffusion's state ("pSD missing from part of the band", "NWell over part of the band", "GatPoly over part of the band", and the n-well forms), and it opens the ring. Contacts are judged on the whole band of diffusion when the tap alone is not a rectangular band.
     - The cases psd_removed_outer_half, psd_removed_across, implant_gap_5nm, nwell_well_removed_outer_half, nwell_well_removed_across, nwell_implant_gap_5nm, nwell_over_substrate_band, psd_over_nwell_band, nwell_over_inner_half, psd_over_inner_half, gatpoly_across_band and nwell_gatpoly_across_band, each of which lacked its reason before the fix.
   * - G9
     - The ring check had no case of a fault on an n-well ring, of a cut at the corner of a generated ring, of a contact gap on a band of several contact rows, of a removed label, of another net's Metal1 5 nm from an unlabelled strap, or of a ring round a PMOS array or a pair.
     - minor
     - Every substrate fault case has its n-well counterpart, and the other cases were added. They passed on the check as it stood, apart from those named under G6, G7 and G8. The counterparts of the three listed misses are listed misses too.
     - The ring-check cases nwell_*, corner_cut_5nm, corner_removed, multirow_gap_under (0.675 um, closed), multirow_gap_over (0.685 um, open), label_removed and strap_beside_other_net, with their n-well forms.

Findings while building the tiler and its first block
-----------------------------------------------------

The tiler was probed with block descriptions written to break it. They were built and, where they built, run through signoff's drc, lvs and lef and through the ring check. Besides the cases below, it built and checked orientations in a grid of two by two, trunks on every metal, resistor and capacitor arrays side by side, PMOS beside PMOS and NMOS on different wells, rails inside substrate and n-well rings, row 999 with track 999, and a trunk width at the bound, all of which passed. It was not a reading of every line of the tiler. The probe cases are in tests/cases/blocks/review, each with a test in crates/babka/tests/tiler.rs. The old behaviour below is what the probe runs printed on the tiler before its repair; the stage's figures come from ``signoff sim`` and ``signoff run`` of the bench stage.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The first stage (one column of instances, one capacitor array with a dummy ring, 1.1 kohm loads) lost up to 4.08 dB at 1 GHz after extraction against its kit circuit, against a limit of 1 dB. The drains carried some 80 fF of extracted capacitance, about 20 fF of it as coupling between dp and dn, and the drain pole of 1.8 GHz made every femtofarad cost about 0.03 dB.
     - serious
     - The core was placed round one gap with short drain trunks apart from each other, the capacitors became two arrays without dummies, vss moved to rails on both sides, and the loads were resized to 590 ohm, which puts the drain pole near 3.5 GHz, above the plan's 2.2 GHz per cell. The worst loss is 0.796 dB (ss_hot, stage_large).
     - The row stage_gain_loss of signoff/primitives.toml, and tests/python/test_stage_kit.py, which holds the bench's kit circuits to the size files.
   * - T2
     - Two PMOS arrays on different well nets with an empty row or column between them abutted, and drc failed NW.b1, NBL.c and NBL.d. Spacing was worked out only between neighbouring indices, and an empty line has no size.
     - serious
     - The spacing is worked out between each instance and the nearest occupied row or column, and any shortfall goes into the gap next to the farther one.
     - review_neighbours_across_an_empty_line_keep_the_well_spacing (empty_row, empty_column: the wells now lie 1.8 um or more apart).
   * - T3
     - A trunk width of 0.503 um was built, and drc failed on metal off the 5 nm grid.
     - serious
     - A trunk width off the manufacturing grid is refused under the kit rule grid.
     - review_trunk_width_off_the_grid_is_refused.
   * - T4
     - Via pads of TopMetal1 trunks near the bottom edge stuck out of the outline and the LEF size, which signoff's lef check did not see.
     - serious
     - The outline is the placement-grid box round the instances, the grid area and every route shape and pin.
     - review_outline_holds_every_route_shape (pads_outside, last_gap_bound, skipped_track).
   * - T5
     - A net joining a drain strap and the body tie of one array drew a Metal2 pad 55 nm from its own branch, and drc failed M2.b. The tiler checked spacing only between different nets.
     - serious
     - Two route shapes of one net, or a route shape and the net's own metal in an instance, that neither touch nor keep the kit spacing, with no shape of the net filling the space between them, are refused as a notch. Via stacks of one net whose cut areas come closer than the cut spacing without overlapping are refused, as this case now is.
     - review_crowded_via_stacks_of_one_net_are_refused (same_net_notch).
   * - T6
     - Via stacks of one net that overlap drew two cut arrays into one pad, and drc failed V1.b to V4.b and V1.b1 to V4.b1.
     - serious
     - Where an earlier stack of the net has cuts of a via whose area overlaps, the pads overlap too, and no second array of that via is drawn. The drawing is in draw.rs, shared with the primitives.
     - review_overlapping_stacks_share_one_cut_array, and drc of overlapping_stacks in a signoff run of the review cases.
   * - T7
     - A filled n-well ring round the block put every instance in the ring's NWell, and lvs found the NMOS arrays' nets shorted to vdd, or a PMOS array's well net b shorted to vdd.
     - serious
     - A surrounding ring keeps a band well. The tiler cannot tell from a primitive's pins which net its well must be on, so it refuses the filled form.
     - review_filled_surrounding_ring_is_refused.
   * - T8
     - Nets d1 and D1 were built, and lvs failed because SPICE names a port twice.
     - serious
     - Instance, net and port names that differ only in case are refused.
     - review_names_differing_in_case_are_refused.
   * - T9
     - A surrounding ring with no label pin was built, and the ring check called it open for want of a label. A ring on a net other than vss is closed only under its own port.
     - minor
     - The pin of a surrounding ring must be among the label pins of its net. ``make check-rings`` runs every block with the default ports, so a block's substrate ring must be on vss.
     - review_unlabelled_ring_is_refused, and review_ring_on_another_net_is_closed_under_its_port (ring_net_not_vss with ``--port substrate=b``).
   * - T10
     - An unused track between two used ones took no width and no spacing, so the tracks either side were laid against each other and refused as crossing.
     - minor
     - The spacing is kept between the tracks either side of an unused one.
     - skipped_track now builds (review_outline_holds_every_route_shape), and its drc passes in a signoff run of the review cases.
   * - T11
     - A design file whose cell name equals the name the surrounding ring takes gave "layout: two different cells are named clash_ring", without the file or the instance. A TopMetal1 trunk below its least width was refused under Mn.a. An instance in column 999 could not reach the last column gap, 1000.
     - minor
     - The ring's cell name is checked with the others and the error names the instance. Each metal names its own width rule (M1.a, Mn.a, TM1.a, TM2.a). A gap index may reach 1000.
     - review_ring_cell_name_clash_names_the_instance, review_top_metal_width_names_its_rule, and last_gap_bound, which now builds.
   * - T12
     - A pin whose shapes are horizontal straps can reach only a vertical trunk, and a horizontal trunk reaches only a pin it crosses or a vertical shape. Inside a primitive the tiler knows a net's metal only by the shapes that touch that net's pin shapes, so a route near metal that is connected to the pin only through another layer is refused.
     - minor
     - No fix. Both err towards a refusal rather than a wrong layout, and the stage's routing needs neither.
     - The case route_into_instance, which a vertical branch through the array's own straps shows.
   * - T13
     - The bench stage compares the magnitudes of the gains, so a stage with outp and outn exchanged prints a loss of 0 dB.
     - minor
     - No fix in the bench. LVS sees the swap, and the block's subcircuit comes from the same description as its layout.
     - The listed miss test_swapped_outputs_move_figure of tests/python/test_stage_bench.py.
   * - T14
     - The tiler reads each primitive's drawn shapes, not only its outline, pins and subcircuit: the margins of every layer to the outline set the spacing between instances, and the metal shapes are the obstructions that routes must keep clear of.
     - minor
     - Kept on purpose, as the well-aware spacing of the plan needs the layers at each edge. The tiler reads no parameter of a primitive apart from a surrounding ring's interior, which it sets.
     - The tests of crates/babka/tests/tiler.rs.

Findings of the review of the largest sizes
-------------------------------------------

The review of the tiler and the input repairs built designs at the top of each accepted range and ran signoff's drc and lvs on them. Two of ten accepted designs failed the kit's deck. The tiler held: 28 malformed copies of the stage description were refused with exit 2 and no view, and five accepted variants passed drc and lvs. The rows below hold those two designs and the cases that came up while they were repaired. Each case was built with the generators before the repair (5b3d62e) and after it, and run through ``signoff run --only drc,lvs`` in a scratch configuration. The cases are in tests/cases/babka/wide, tests/cases/babka/resistors_past_slit.toml and tests/cases/blocks/wide_metal_rows.toml. The tests of crates/babka/tests/wide_metal.rs were run on the generators of 5b3d62e as well, where they fail on every case, and pass after the repair.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - Two MIM units of 75 x 75 um (MIM.g) were built with the Metal4 exit of each bottom plate 76.2 um wide, and drc failed Slt.c.M4 twice ("Max. Metal4 width without requiring a slit = 30.00"). Units of 29.4 um, whose exits are 30.6 um wide, failed it four times.
     - serious
     - A bottom plate wider than 30 um leaves by equal Metal4 bars of at most 30 um, 0.6 um apart (Mn.f), each with its own Via4 rows. The 75 um unit leaves by three bars of 25 um. Every other metal the generators draw was checked for width: TopMetal2 straps stay at 5 um, Metal5 and TopMetal1 plates are exempt over a MIM and leave only a 0.6 um band outside it, ring bands and trunks stop at 10 um, transistor straps and feet stay inside the 20 um latch-up distance, and resistor segments are refused past 30 um (W4).
     - no_metal_needs_a_slit and bottom_exits_split_just_past_the_slit_width (one bar at a 30 um plate, two at 30.005 um, three at 75 um). drc of capacitors_maximum in signoff/primitives.toml, and of capacitors_75um_unit and capacitors_split_exit in a scratch run (pass, against 2 and 4 Slt.c.M4 errors before).
   * - W2
     - A PMOS array of 10 um fingers and 10 um gates with separate sources and one dummy per end was built, and drc failed M1.f twice at (11.285, 11.27) and (53.825, 10.52) um. Each dummy's Metal1 (10.54 x 16.75 um) is wider than 10 um both ways, and stood 0.35 um from the first source column, whose edge runs on through its foot for 11.24 um.
     - serious
     - The metal rules that the primitives draw by carry the M1.f and Mn.f step (0.6 um beside a line wider than 10 um), applied at any parallel run. A transistor row judges its feet and its dummies by their largest extent. Where the dummies' Metal1 block would be wider than 10 um both ways, each dummy island is strapped by a strip on every contact column, from the tie up to a bar over its gate contacts, so the row draws no wide Metal1 there (W8). Wide feet are W3.
     - wide_metal_keeps_the_spacing_of_its_width on pmos_long_gates (four pairs closer than 0.6 um before; after, the case draws no Metal1 wider than 10 um both ways); drc of the case in a scratch run (pass, against 2 M1.f errors before).
   * - W3
     - Found while W2 was repaired: an NMOS array of 12 um gates on four 2.5 um straps, and a PMOS mirror of 12 um gates on 3 um straps, have feet of about 12 x 12 um that stood 0.22 um (M1.e) from the body tie. drc failed M1.f once in each. Two such rows stacked in a block failed it four times.
     - serious
     - Where the feet are wider than 10 um both ways, the row keeps 0.6 um between feet, between islands (an Activ gap of 0.46 um) and from its lowest feet to the body tie.
     - wide_metal_keeps_the_spacing_of_its_width on nmos_wide_feet, mirror_wide_feet and wide_metal_rows; drc of all three in a scratch run (pass, against 1, 1 and 4 M1.f errors before).
   * - W4
     - Found while W1 was repaired: resistor segments are as wide as their stubs and tracks, and were spaced by M1.e and Mn.e (0.24 um) whatever their width. Segments of 10.5 um failed M1.f four times (stubs against stubs and against the ring), and segments of 30 um twice. Segments wider than 30 um draw stubs and tracks that need slits.
     - serious
     - Stubs and tracks take the spacing of their width, and the ring stands 0.38 um further out where the stubs are wider than 10 um. A segment wider than 30 um is refused under Slt.c: "30005 nm would draw Metal1 stubs and Metal2 tracks that need slits; the widest segment that needs none is 30000 nm".
     - wide_metal_keeps_the_spacing_of_its_width on resistors_wide_segments and resistors_at_slit, resistor_past_the_slit_width_is_refused, and drc of both cases in a scratch run (pass, against 4 and 2 M1.f errors before).
   * - W5
     - The tiler kept the M1.e or Mn.e spacing between instances and from its tracks, and its route checks knew only that step, so metal of an instance wider than 10 um could stand 0.24 um from a neighbour's metal or from a trunk.
     - minor
     - An instance's metal shape wider than 10 um both ways counts as standing 0.38 um nearer its outline, so every gap beside it grows by that, and the route checks use the M1.f and Mn.f step. No block was found that needs the first part: wide_metal_rows also passes drc when it is taken out, as its row gap is wider than the spacing.
     - wide_metal_stands_nearer_by_its_extra_spacing in crates/babka/src/tiler/grid.rs, and spacing_steps_just_past_each_width in draw.rs.
   * - W6
     - The deck's message for M1.f says "at least one line is wider than 5.0 µm", while the rule opens the metal by 5 um on each side, so it fires beside lines wider than 10 um.
     - minor
     - No fix, as the text is the kit's. Babka and its documents use 10 um, the rule's value in the kit's rule values (M1_f_w).
     - The W2 and W3 runs, where the flagged lines were 10.54 um and more wide.
   * - W7
     - ``tile`` in the tiler was one function of 594 lines, so that a change to one phase of placement or routing could not be read or tested alone.
     - minor
     - The tiler became a folder of four files (mod.rs, grid.rs, routes.rs, checks.rs), with each phase its own function or type: instance cells, column widths and row heights, gap widths and tracks, placement, branches and via stacks, route checks, outline and pins. ``tile`` is 29 lines (26 at the split, 3 more since for the metal rules of W5), and the longest function of the folder is check_instances (72 lines). No view changed: every view of designs/primitives, designs/blocks and the accepted cases of tests/cases/blocks was built before and after, and 54 GDS files were equal under KLayout's LayoutDiff, 54 subcircuits and 54 LEF files byte for byte, and the exit status and messages of all 40 case files byte for byte.
     - The comparison run of commit e519377 against 5b3d62e, and the 271 tests of cargo test, which passed on both.
   * - W8
     - Found when the maximum corners were built on the generators of 5b3d62e: the dummies of 250 um, 166 um and 99 um gates drew Metal1 blocks as wide as their gate, 0.35 um from the outer source column, and drc failed M1.f twice in each maximum array, the maximum mirror and both maximum pairs. In a pair the two rows share their body tie, so the dummy blocks of both rows joined through it into one block 100 um by 41 um, and drc failed Slt.c.M1 twice in each pair. resistors_maximum, then 124.18 um segments, failed Slt.c.M1, Slt.c.M2 and M1.f, and capacitors_maximum failed Slt.c.M4 (W1).
     - serious
     - Wide dummies are strapped by the comb of W2, so no row draws a wide dummy block and a pair's two rows join only narrow strips through their tie. resistors_maximum took the widest segment that W4 allows. The comb is drawn only where a block would be wide, so every cell of the library but the maximum corners is unchanged (all 35 GDS files of 5b3d62e equal under LayoutDiff).
     - drc of the nine maximum corners in signoff/primitives.toml, which pass, and the wide-metal tests, which take the seven maximum corners of transistors, resistors and capacitors and fail on each of them with the generators of 5b3d62e.
   * - W9
     - The latch-up distance below the fingers does not grow steadily with the gate length: in a separate-source pair, straps of 1.835 um leave 10 um of fingers at a 0.13 um gate but not from a 1.28 um gate on. A longer gate widens each foot, and a foot's Via1 array that grows past three columns takes the larger array spacing of V1.b1 between its rows, which moves the bottom of the foot.
     - minor
     - No fix. The refusal names the rule and the distance, and the maximum corners were found by searching the strap and the fingers at their final gate length.
     - The refusals listed under Maximum corners in the README.
   * - W10
     - The outline refusal of a resistor array too tall for the 1 mm bound named segment_length and segments but not segment_width, which sets the height of its tracks. A mirror or pair too wide did not name strap_width, which sets the pitch of its Metal3 columns.
     - minor
     - Both keys are named.
     - resistor_past_the_outline_names_the_segment_width (resistors_maximum with segments 5 nm longer).
   * - W11
     - Found later: mirror_maximum fails mirror_ratio_error at ff and 85 C through its gate current. At low vgr the extracted stage fails stage_gain_loss, as source-trunk capacitance bypasses mr.
     - serious
     - None yet, neither condition is benched.
     - study:crossings (mirror), none (stage).
