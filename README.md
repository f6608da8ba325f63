# Babka

Babka is a layout compiler for analog primitives on IHP SG13G2, written in Rust. You describe a primitive or a block in a small TOML design file, and Babka draws it from the kit's own rules, netlists it and writes the views that sign-off and the next designer need. Its first customer is a broadband linear-in-dB variable-gain amplifier (VGA). Six primitives are built so far: the shared-diffusion MOS array (NMOS and PMOS), the interdigitated current mirror, the common-centroid differential pair, the substrate and n-well guard rings with Babka's own ring-closure check, the rppd resistor array and the cap_cmim capacitor array. The tiler assembles blocks from them, and its first block is a degenerated differential stage built at three sizes. Every other part of the Babka architecture is listed as not built yet on signoff/pending.

## Set-up

With the tools below installed and PDK_ROOT set to the folder that holds the kit, two commands do the work:

```sh
make          # builds every view from source into build/primitives/
make check    # runs cargo test, pytest and the sign-off
```

`make` first installs the Python packages listed in requirements.txt with `python3 -m pip install -q -r requirements.txt`, then writes a GDS, an ngspice subcircuit and a LEF for each cell in designs/primitives and each block in designs/blocks. It keeps a stamp (build/requirements.stamp) once the packages are installed and installs them again only when requirements.txt changes or the stamp is gone, for example after `make clean`. To use another Python, for example that of a virtual environment, set PYTHON (`make PYTHON=.venv/bin/python`), because pip must be allowed to install into it. `make check` installs the packages in the same way before anything runs Python, then runs cargo test, pytest, the Python reference over every built netlist and the ring-closure and centroid checks over the built GDS files, then `signoff run` on each configuration (signoff/primitives.toml and signoff/vga.toml), and it fails when any of them fails. The CI script .ci/run installs the Python packages, builds everything and runs `make check` on a clean clone.

## Tools

| Tool | Use | Installed version |
|---|---|---|
| Rust with cargo | builds the babka program | 1.95 |
| Python 3.11 with pip | Python reference, bench post-processing, pytest, with the packages in requirements.txt that `make` installs | 3.11.7 |
| ngspice | benches | 45 |
| KLayout | DRC and the kit's LVS deck, through signoff | 0.30.8 |
| Magic | extraction, through signoff | 8.3.629 |
| Netgen | netlist comparison, through signoff | 1.5.321 |
| IHP SG13G2 kit | layers, rules and device models, read from $PDK_ROOT/ihp-sg13g2 | |
| signoff | the project's sign-off | |

The kit name is ihp-sg13g2 (set PDK=ihp-sg13g2 for ngspice).

The `signoff` command is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed on signoff/pending, each row with its reason. Any other verdict, or a non-zero exit status, fails `make check`.

## Sign-off configurations

| Configuration | Holds |
|---|---|
| signoff/primitives.toml | every primitive cell at three sizes with its rule and maximum corners, with parasitics "rc", the benches mos, mirror, pair, resistors and capacitors, and the faults open_mirror_strap, narrow_pair_spacing and ring_gap, and the tiler's first block, the stage, at three sizes with its bench stage |
| signoff/vga.toml | the VGA, which has no schematic or layout yet, its specification, and four rows of the project's own on the control window: the gain at 1 GHz must be at most -10 dB at vctl = 0.2 V and at least +10 dB at vctl = 1.0 V, at every corner and in every mismatch sample, so that the gain rises with vctl over the promised range. |

Each configuration includes its locked limits file (signoff/*.limits.toml, equal copies of the locked ones). Every row, cell and fault of the Babka architecture that is not built or not met stands on signoff/pending with its reason, and .ci/run prints that list.

## Command line

```sh
babka build DESIGN.toml|FOLDER... --out DIR
```

This writes CELL.gds, CELL.spice and CELL.lef into DIR for every design, where CELL is the design's cell name. A design is a primitive's design file or a block description or size file (see Block descriptions). You can name one design file, several, a folder of them or any mix, for example `babka build A.toml B.toml designs/primitives --out DIR`. Each argument is read as follows:

| Argument | Designs it stands for |
|---|---|
| a name ending in .toml | that one design file |
| a folder | every *.toml file directly inside it, in sorted order, leaving out names that begin with a dot and everything in folders below it |
| any other file | that one design file |

The designs are read in the order of the command line. Every design is read and drawn before any view is written, so when one of them fails, no view of any design is written, and the error names the failing file. Two designs of the same cell are refused as well, because the second would overwrite the views of the first.

The kit is read at run time from $PDK_ROOT: layer numbers from the kit's KLayout layer properties (sg13g2.lyp, because the stream layer map sg13g2.map lists only the metal stack) and rule values from the JSON of the KLayout DRC deck. A design file may name its kit with a top-level `kit` key. The default, and the only kit Babka knows, is ihp-sg13g2.

Every refused input exits with status 2 and writes no view. The message begins with the file or folder it concerns:

| Input | Message after the file's name |
|---|---|
| a design file that does not exist | no such design file |
| a name without .toml that is neither a file nor a folder | no such design file or folder |
| a folder given as a design file (a folder named X.toml, on the command line or inside a design folder) | is a folder, not a design file |
| a design file that is not UTF-8 text | not UTF-8 text, with the first bad byte and its line, for example (byte 0xe9 on line 3) |
| a folder with no *.toml file directly inside it | holds no design file (*.toml) |
| a second design of a cell | cell 'NAME' is already drawn by FILE, where FILE is the first design of the cell |
| an unset PDK_ROOT, a missing kit file or a kit Babka does not know | kit: and what is missing or unknown |
| a malformed design file | key 'KEY': and what is wrong with the key's value |
| a command-line argument that is not UTF-8 text | (no file) babka: argument N is not UTF-8 text |

A parameter that breaks a kit rule is refused with the rule's name: a gate shorter than Gat.a1 or Gat.a2, a finger narrower than a contact with its Activ enclosure (Cnt.c), a strap narrower than M2.a, a length off the 5 nm grid, fingers or straps that put the top of the fingers beyond the latch-up distance from the body tie (LU.a, LU.b), an rppd segment narrower than Rppd.a, shorter than Rppd.e or wider than Slt.c allows its Metal1 and Metal2 without a slit (30 um), or a MIM unit below MIM.a or MIM.f, above MIM.g or too small to hold a TopVia2 (TV2.c). The key named is the one whose value breaks the rule. For the latch-up distance it is `finger_width` or `strap_width`, whichever makes the larger part of the distance, and for the MIM area it is the shorter side below MIM.f and the longer side above MIM.g.

The views are written under temporary names and renamed once every view of every design is complete, so a build that fails writes none of them. When anything other than a file stands in the place of a view (a folder named CELL.lef, for example), the build writes nothing and exits with status 1, the status of every write error. `babka --version` prints the version.

### Bounds

Every length must be a whole number of nanometres, and a value such as 0.5001 um is refused under the kit rule grid rather than rounded. Every length and count is checked against the bounds below before anything is drawn, and the error names the key and the bound. The bounds keep the drawing small and every coordinate far inside the 32-bit range of a GDS file. The GDS writer refuses a coordinate outside that range rather than wrapping it.

| Bound | Value | Keys |
|---|---|---|
| Any length | 1000 um | every length key |
| Guard-ring band | 10 um | `ring.width` |
| Any count | 1000 | `dummies`, `ratio`, `ref_units`, `unit_fingers`, `groups`, each entry of `segments` and `units` |
| Fingers in a transistor row, dummies included | 1000 | the counts and pattern of `mos_array`, `mirror` and `pair` |
| Segments in a resistor row, dummies included | 1000 | `segments`, `dummies` |
| MIM units in a capacitor array, dummies included | 1000 | `units`, `pattern`, `dummies` |
| Drawn outline, each way | 1000 um | checked on the drawn cell before any view is written |

A bound that several keys reach together names them all, for example `key 'mirror.ref_units, mirror.ratio, mirror.dummies': give 1002 fingers in a row, beyond the bound of 1000`. Before the outline is drawn, the gates, segments or MIMs alone (their count times their length or width) must fit within 1000 um, and so must a ring's interior with both bands. The drawn outline is then held to the same bound, which the case ring_at_outline_bound meets exactly (998 um interior, 1000 um outline) and ring_past_outline_bound misses by 0.5 um. A ring's interior must also be at least one step of the 0.5 um placement grid.

## Python reference

```sh
python3 python/reference.py --all designs/primitives build/primitives
python3 python/reference.py --all designs/blocks build/primitives
python3 python/reference.py DESIGN.toml NETLIST.spice
```

The Python reference works out the devices of a cell from its design file, apart from the Rust netlister, and compares them with the subcircuit that `babka build` wrote. It is written from the design files and the primitive sections of this guide alone. `make check` runs the first two forms (the Makefile's `reference` target). Every device of a primitive must have the expected name, model and terminals, and its w, l and ng (for a transistor) must agree within a relative tolerance of 1e-6. The subcircuit must also have the expected name and ports. Dummies are never listed, and a device whose terminals all lie on the cell's tie (b, sub or vss) is reported as a dummy in the netlist.

### Blocks

You can give the reference a block description (designs/blocks/stage.toml) or a size file that names one with `block` and changes primitive values in its [size.INSTANCE] tables. Each instance gives the devices of its primitive, worked out from its inline table or its design file with the size file's values applied, exactly as for a design file. Every terminal is then renamed to the block net that joins the instance's pin. A net inside a primitive, such as r1_1 of a series resistor, is named after its instance (loads/r1_1), and so is each device (loads/XR1_1).

The netlist is flattened the same way. The block's subcircuit is the one named after the cell, and each of its X lines must place a subcircuit that the file defines. The nets of an X line are given to the ports of that subcircuit in order, so two exchanged nets move the terminals of the devices inside. Both lists of devices are compared as multisets, so neither the order of the lines nor the names of equal devices matter. A device that differs is shown against the expected device of the same name, and any other is reported as missing or not expected.

Each X line is also checked against its instance. The line must be named after the instance (Xtail_a for tail_a), the subcircuit it places must have the primitive's ports, and each pin must be on the net that the description joins it to. This is the only check that sees a ring's pin or the dummy tie of a capacitor array on the wrong net, because neither has a listed device. An X line for no instance, a parameter such as m on an X line and a subcircuit that nothing places are mismatches as well. The names of the primitive subcircuits are not compared.

A block prints its X lines and then its devices:

```
reference: designs/blocks/stage_small.toml against build/primitives/stage_small.spice
  subckt stage_small: ok
  ports vdd vss inp inn outp outn vgr ibias: ok
  Xtail_a stage_small_tail_a (ibias sp vss vss): ok
  Xtail_b stage_small_tail_a (ibias sn vss vss): ok
  ...
  devices: 19
  tail_a/XMREF sg13_lv_nmos (ibias ibias vss vss) w=2u l=0.5u ng=2: ok
  ...
  mr/XMA sg13_lv_nmos (sp vgr sn vss) w=7u l=0.13u ng=8: w 7u, expected 8u
  ...
reference: stage_small FAIL (1 mismatches)
```

With `--all`, every TOML file of the folder is read first, and each design file, description and size file is then checked against BUILD_DIR/CELL.spice. A description that a size file of the same folder names is checked under its own cell name when that cell has been built. Otherwise it is passed over with a line such as `reference: stage not built, checked through stage_large, stage_medium, stage_small`. A size file, and a description that no size file names, must have a netlist. The last line counts the cells that were checked, for example `reference: 3 of 3 designs pass`.

| Exit status | Meaning |
|---|---|
| 0 | every cell checked matches its design file or description |
| 1 | at least one cell differs, and its last line reads `reference: CELL FAIL (N mismatches)` |
| 2 | an input error, reported on stderr: a missing or garbled netlist, an X line that places a subcircuit the netlist does not define or that places itself, an unreadable design file, description or size file, or a folder without TOML files |

A description is unreadable when a pin is on no net or on two nets, when a net names an instance or pin that does not exist, when a port is not a net, or when a key is unknown. A size file is unreadable when it names an instance the description lacks or a key that the instance's primitive table does not hold. The placement and routing keys (row, column, orientation, trunk, width, rail and label_pins) are accepted but not read.

tests/python/test_reference.py holds the primitive cases, and tests/python/test_reference_blocks.py the block cases, whose inputs are in tests/cases/reference/blocks. The block test builds stage and its three sizes with babka, and each passes. It then plants faults in copies of stage_small's netlist, such as a changed w, two exchanged nets on an X line, a missing or extra device, a ring on vdd, an X line that places an undefined subcircuit and a garbled file, and every one fails. The case tiny holds a series resistor, a design-file instance and a size file that resizes that instance, and its netlist was worked out from the description and agrees with the one babka builds.

## Ring-closure check

```sh
babka check-rings GDS --cell NAME [--port KIND=NAME]...
```

Extraction cannot see a gap in a guard ring, because a ring with a gap is still one net, so this command reads the GDS back and checks the geometry of every guard ring in the named cell. The cell is flattened through its SREF and AREF placements, and the check reads Activ, pSD, NWell, GatPoly, Metal1, Cont and the Metal1 labels, with layer numbers taken from the kit as for `build`. Substrate tap is Activ under pSD and outside NWell, and n-well tap is Activ inside NWell and outside pSD. Neither may lie under GatPoly. Every connected piece of tap that is not a single rectangle is taken as a ring, so the body tie of a MOS array is never mistaken for one, while a ring that has been cut open is still found and judged.

A ring is closed when all five of its parts are:

| Part | Closed when |
|---|---|
| Diffusion | the piece encloses an interior. A gap of one 5 nm grid step opens it, and so do two parts that touch only at a corner. |
| Tap | every part of the Activ joined to the piece is tap of the ring's kind |
| Metal1 | the Metal1 on the ring's diffusion forms a loop round that interior |
| Contacts | the contacts centred on the ring's Metal1 over its diffusion are counted, and no two neighbouring contacts, measured between centres along the middle of the band and including the gap that closes the loop, are further apart than twice the contact pitch the ring generator uses for the narrowest side of the band (0.680 um for a 0.3 um band) |
| Label | the Metal1 of the ring, together with the Metal1 joined to it, carries the port of its kind and no other label of the checked cell |

The port of a substrate ring is vss and that of an n-well ring is vdd, unless `--port` names another for the kind (`--port substrate=sub` for the resistor arrays, whose ring ties their dummies to sub). Only the labels placed in the checked cell itself count. A cell that places a MOS array and straps the array's body tie to its ring carries the array's label b on that Metal1 as well, but b names a net of the array, not a port of the cell. A ring whose only label lies in a placed structure therefore reads `no label`, and the cell that places it must label the ring itself.

Contacts can be judged only on a ring that is a rectangle with one rectangular hole, or on a ring whose diffusion has that shape while part of it is not tap. Any other closed ring is reported open with the reason, as is a ring without contacts. The label stands in for LVS, which sign-off cannot run on a cell without devices. A substrate ring labelled vdd would short vdd to the substrate.

Each ring gives one line, in order of the lower left corner of its diffusion, and a summary follows:

```
ring 1 substrate vss at 0.210 0.210 7.290 9.290 um: diffusion closed, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, label vss: closed
check-rings: ring_sub_small: 1 ring, all closed
```

The four numbers are the box of the ring's diffusion in um. Where Activ joined to the ring is not tap, the reason follows the diffusion's state: `pSD missing from part of the band`, `NWell over part of the band` or `GatPoly over part of the band` on a substrate ring, and `NWell missing from part of the band`, `pSD over part of the band` or `GatPoly over part of the band` on an n-well ring. Where the contacts cannot be judged, their place gives the reason (`contacts not judged: diffusion open`, `no contact` or `ring not rectangular`), and a wrong or missing label is shown beside the expected one (`label vdd (expected vss)`). When any ring is open, the summary reads `check-rings: CELL: 1 of 2 rings open`.

```
ring 1 substrate vss at 0.210 0.210 7.290 9.290 um: diffusion closed, pSD missing from part of the band, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, label vss: open
```

| Exit status | Meaning |
|---|---|
| 0 | every ring is closed |
| 1 | at least one ring is open, and only then does stdout hold the words "rings open" |
| 2 | an input error, reported on stderr as `babka: ...` (a missing, unreadable or garbled GDS, a cell the GDS does not hold, a cell without a guard ring, an element the check cannot read, or a kit that cannot be loaded), or a usage error such as a `--port` value that is not KIND=NAME or names a kind twice |

Anything on the layers the check reads that it cannot read exactly is refused rather than skipped: a path, a box, a polygon that is not Manhattan, a placement turned by other than a multiple of 90 degrees or at a magnification other than 1, and a database unit that is not a whole number of nanometres.

`make check-rings` runs the check on every cell whose design file is a ring or a resistor array, the two primitives that draw a guard ring, and passes `--port substrate=sub` to the resistor arrays. It stops when either primitive has no design file.

The cases of crates/babka/tests/ring_check.rs are in tests/cases/rings. Each fault is drawn on a substrate ring and on an n-well ring, and the n-well cases are named with the prefix nwell_. Six cases are listed misses, three faults on each kind of ring. They do not fail, and `make cargo-test` lists them after the tests (cargo hides what a passing test prints). Labels are searched for only on Metal1 shapes that reach within 1 um of the ring's diffusion, so a label on the far end of a two-shape strap is not found (label_on_far_strap). A closed and well contacted ring with a stub of diffusion is not a rectangle, so it is reported open (ring_with_stub). Metal1 is judged only over the ring's diffusion, so a gap in the diffusion alone is reported as open Metal1 as well (diffusion_gap_metal_whole). The check does not look across the band: on a band with several rows of contacts a missing inner row goes unseen, because every row falls on the same positions along the loop. Because only the checked cell's labels count, a strap from the ring to a net that a placed structure labels, and the checked cell does not, is not seen as a short.

## Centroid check

```sh
python3 python/centroid.py --all designs/primitives build/primitives
python3 python/centroid.py GDS --cell NAME --kind KIND [--common-centroid]
```

The kit's device models have no process gradient, so the benches cannot tell a common-centroid layout from one with every finger of a device at one end. This check measures the placement instead. It reads the drawn GDS with the klayout Python package, apart from Babka's own placement code, finds the matched devices of each cell by connectivity from its port labels, and prints the distance between their centroids in nm. `make check` runs the first form (the Makefile's `centroid` target) over every pair, mirror, MOS array, resistor array and capacitor array in build/primitives, which takes about 1.5 s on 2 cores.

The top cell is flattened, and the layer numbers are taken from the kit's KLayout layer properties by name, as for `babka build`. Nets are traced through diffusion (Activ outside GatPoly), poly (GatPoly outside PolyRes), Cont, every metal and via up to TopMetal2, and from the MIM through Vmim to TopMetal1. They take their names from the labels on the text layers of the metals, where Babka writes its ports. Each device is made of units:

| Kind (`--kind`) | Devices | A unit of device x is |
|---|---|---|
| pair | A and B | a gate (GatPoly over Activ) whose poly is on ga or gb |
| mirror | ref and out | a gate beside diffusion on ref or on out, because all gates share one net |
| mos_array | one per pattern letter | a gate whose poly is on g followed by the letter in lower case |
| resistors | 1, 2 and so on | an rppd body (GatPoly under PolyRes) reached from ak through bodies and unlabelled nets without passing another port |
| capacitors | 1, 2 and so on | a MIM whose top plate is on topk, and whose Metal5 bottom plate must be on bottomk |

Units on other nets, which are the dummies, are left out. The centroid of a device is the mean position of its units weighted by their area (gate, body or MIM), and the figure of a cell is the largest distance between the centroids of any two of its devices.

Whether a cell must be common centroid is decided from its design file alone, never from the GDS:

| Kind | Common centroid required when |
|---|---|
| pair | always |
| mirror | at most one of ref_units and ratio x ref_units is odd, so that a symmetric row exists |
| MOS array, resistor array, capacitor array | every letter or digit has the same mean position in the pattern |

Such a cell fails when its figure is above 10 nm. Every other cell prints its figure with no limit, and a MOS array of one device has no figure. In the library, every pair, every mirror and the small, medium and large resistor and capacitor arrays must be common centroid. No MOS array of the library must be, and neither must the rule corners resistors_minimum (pattern 12) and capacitors_minimum (pattern 2132).

Each cell prints its devices with their units, area and centroid, then its figure:

```
centroid: mirror_large (mirror, common centroid required) in build/primitives/mirror_large.gds
  ref: 4 fingers, area 4.000 um2, centroid 11720.0 6500.0 nm
  out: 16 fingers, area 16.000 um2, centroid 11720.0 6500.0 nm
centroid: mirror_large: 0.0 nm between ref and out, limit 10 nm: pass
```

With `--all`, each design's cell is read from BUILD_DIR/CELL.gds, and the number of units of every device is compared with the design file. The one-cell form takes its devices from the port labels instead, and applies the limit only with `--common-centroid`, for example to a MOS array drawn in place of a pair.

| Exit status | Meaning |
|---|---|
| 0 | every cell that must be common centroid is within 10 nm |
| 1 | a cell that must be common centroid is above 10 nm, or a cell is wired against its design: units that differ from the design file, two port labels on one net, one label on two nets, a capacitor unit whose bottom plate is not on its own bottom port, or a resistor that reaches another port |
| 2 | an input error, reported on stderr: a missing or garbled GDS, a cell the GDS does not hold, a missing port label, fewer than two matched devices, a device without units, an unreadable design file or a kit that cannot be loaded |

A run of `make centroid` on commit 14245ff printed:

| Cell | Required | Furthest apart | Figure (nm) |
|---|---|---|---|
| pair_joined_small, pair_joined_medium, pair_joined_large | yes | A and B | 0.0 |
| pair_separate_small, pair_separate_medium, pair_separate_large | yes | A and B | 0.0 |
| pair_minimum, pair_pmos | yes | A and B | 0.0 |
| mirror_small, mirror_medium, mirror_large, mirror_minimum | yes | ref and out | 0.0 |
| resistors_small, resistors_medium, resistors_large | yes | 1 and 2 | 0.0 |
| resistors_minimum | no | 1 and 2 | 740.0 |
| capacitors_small, capacitors_medium, capacitors_large | yes | 1 and 2 | 0.0 |
| capacitors_minimum | no | 1 and 3 | 4000.0 |
| nmos_array_small, pmos_array_small, nmos_array_minimum | no | A and B | 1020.0 |
| pmos_array_minimum | no | A and B | 1530.0 |
| nmos_array_medium, pmos_array_medium | no | A and B | 1770.0 |
| nmos_array_large, pmos_array_large | no | A and B | 1760.0 |
| pmos_array_long | no | one device | none |

The test tests/python/test_centroid.py builds two pairs from tests/cases/centroid as MOS arrays with the sizes of pair_separate_large and separate sources. With the 16 A fingers beside the 16 B fingers the centroids lie 8670 nm apart, and with interleaved AABB units 1530 nm apart, each the pitch of the diffusion islands that the kit's rules give (0.3 um for a contact with its Activ enclosure at both ends, 16 or 2 fingers at 0.51 um, and 0.21 um of Act.b). Both fail with `--common-centroid`. Moving one MIM of capacitors_small by 20 nm gives a figure of 10.0 nm, which passes, and by 21 nm gives 10.5 nm, which fails. For mirror_large the test works out the finger positions from the kit's rules, with a finger pitch of 0.5 + 0.16 + 2 x 0.11 = 0.88 um, and both devices of BBABBBBABB centre midway between the tenth and eleventh fingers of the active island. With the row's left end read from the GDS at 500 nm, that is 11720 nm from the cell's left edge. The printed centroids, finger counts and gate areas agree with it to within 2 nm.

The check sees only the geometry of the units. It gives no weight to the wiring, which the benches measure, and it cannot tell whether the pattern suits a gradient that is not linear.

## Design file of the MOS array

```toml
cell = "nmos_array_small"
primitive = "mos_array"

[mos_array]
device = "nmos"
finger_width = 1.0
length = 0.13
pattern = "AABB"
dummies = 1
sources = "joined"
strap_width = 0.5
```

| Key | Meaning |
|---|---|
| device | nmos or pmos (sg13_lv_nmos or sg13_lv_pmos) |
| finger_width | width of one gate finger in um |
| length | gate length in um |
| pattern | one capital letter per gate finger, naming its device; fingers 2k and 2k+1 share a drain, so they must carry the same letter |
| dummies | dummy fingers at each end of the array |
| sources | joined (one source port) or separate (one source port per device) |
| strap_width | width of the metal straps in um |

Dummies have gate, source and drain on the rail. A dummy beside a signal net stands on its own diffusion, and dummies are absent from the subcircuit. The PMOS array sits in NWell with an n-well tap for its body.

The subcircuit holds one device per letter, with w, l and ng. Its ports come in this order:

| Ports | Meaning |
|---|---|
| `d<x>`, `g<x>` | drain and gate of device x, for each letter in alphabetical order (da, ga, db, gb) |
| `s`, or `s<x>` for each letter | joined source, or the source of each device |
| b | body |

## Layout of the MOS array

The fingers stand in one row. Neighbouring fingers of one device share their drain, and the source diffusion is shared between devices when the sources are joined. With separate sources the diffusion is broken wherever the device changes. Each gate has a contacted poly pad above the diffusion, and a Metal1 stub takes it to its device's Metal2 gate strap above the row. Source and drain columns drop to Metal2 straps below the row, widening under the diffusion and landing on the strap through a Via1 array. The body tie runs along the bottom (p+ in the substrate for NMOS, n+ in the NWell for PMOS), and the dummies at each end stand on their own diffusion with gate, source and drain strapped to it in Metal1. Every port is a pin on its strap, labelled at the strap's centre. The outline snaps to the placement grid of 0.5 um, which tech.rs derives from the Via1 landing with its end caps and the Metal2 spacing.

The kit's spacing of metal steps with the width of a line where lines run side by side: 0.18 um on Metal1 (M1.b), 0.22 um beside a line wider than 0.3 um (M1.e) and 0.6 um beside one wider than 10 um both ways (M1.f), and 0.21, 0.24 and 0.6 um on Metal2 to Metal5 (Mn.b, Mn.e, Mn.f). The deck applies the two steps only where the parallel run is longer than 1 um and 10 um. Babka applies them at any run, so a layout may stand further apart than the deck asks but never nearer. Under long gates on deep straps the widened feet of the source and drain columns can be wider than 10 um both ways. A row whose feet are that wide keeps 0.6 um between neighbouring feet, between its islands of diffusion (which come 0.07 um inside each island's Metal1, so the Activ gap grows to 0.46 um) and between its lowest feet and the body tie. Long or many dummies would make their Metal1 block wider than 10 um both ways, and the two rows of a pair would join their blocks through the shared tie into one that needs a slit, so such dummies are strapped instead by a strip on each contact column, from the tie up to a bar over their gate contacts. Straps wider than 10 um would take the same spacing, but the latch-up distance keeps every strap of a row narrower than that.

## Design file of the current mirror

```toml
cell = "mirror_large"
primitive = "mirror"

[mirror]
device = "nmos"
finger_width = 2.0
length = 0.5
ratio = 4
ref_units = 2
dummies = 2
strap_width = 1.0
```

| Key | Meaning |
|---|---|
| device, finger_width, length, dummies, strap_width | as for the MOS array |
| ratio | whole number of 1 or more; the output device is ratio times the reference device |
| ref_units | whole number of 1 or more; units of the reference device, where a unit is two gate fingers around one drain |

The reference has 2 ref_units fingers and the output 2 ratio ref_units fingers. The subcircuit has the ports ref, out, s and b:

```
.subckt mirror_large ref out s b
XMREF ref ref s b sg13_lv_nmos w=8u l=0.5u ng=4
XMOUT out ref s b sg13_lv_nmos w=32u l=0.5u ng=16
.ends mirror_large
```

## Layout of the current mirror

The mirror is one row of the MOS array with joined sources. The reference units are spread among the output units, each placed at the unit nearest the centre of its share of the row, so the pattern is symmetric wherever the counts allow it (BBABBBBABB for a 1:4 mirror with two reference units, in units of two fingers). One Metal2 gate track above the row joins every gate. Below the row lie the source track, the reference drain track and the output track. The diode connection is a single Metal3 strap beyond the right end of the row, which joins the gate track to the reference drain track through a Via2 array at each end. The pin ref sits on the reference drain track, so the gate track carries no DC current and every gate sees one voltage. Deleting the strap leaves the gates on a net of their own, which LVS reports.

## Design file of the differential pair

```toml
cell = "pair_separate_large"
primitive = "pair"

[pair]
device = "nmos"
finger_width = 2.5
length = 0.13
unit_fingers = 2
groups = 2
dummies = 2
sources = "separate"
strap_width = 1.0
```

| Key | Meaning |
|---|---|
| device, finger_width, length, dummies, strap_width | as for the MOS array; dummies stand at both ends of each row |
| unit_fingers | even whole number of 2 or more; gate fingers of one unit |
| groups | whole number of 1 or more; ABBA groups in each row |
| sources | joined (port s) or separate (ports sa and sb), so that the VGA's input pair can have MR between its sources |

Each device has 4 groups unit_fingers fingers. The ports are da, ga, db, gb, then s or sa and sb, then b. The subcircuit holds XMA and XMB.

## Layout of the differential pair

The pair has two rows of the MOS array that share one body tie. The lower row holds the ABBA groups and is mirrored below the tie, and the upper row holds BAAB above it. The track order of the upper row is that of the lower row with A and B exchanged, so the whole layout maps onto itself under a turn of 180 degrees about its centre with A and B exchanged, and both devices see the same wiring. A's source, drain and gate tracks of the two rows are joined by Metal3 columns beyond the left end, and B's beyond the right end. With joined sources the two source tracks meet in a Metal3 strap at the centre of the cell, which carries the pin s. A's pins lie on the lower row and B's on the upper row. All gate fingers point the same way, and every device has as many fingers with the source on the left as on the right.

## Design file of the guard rings

```toml
cell = "ring_nwell_medium"
primitive = "ring"

[ring]
kind = "nwell"
inner_width = 11.5
inner_height = 9.5
width = 0.7
well = "filled"
```

| Key | Meaning |
|---|---|
| kind | substrate (p+ diffusion in the substrate, port vss) or nwell (n+ diffusion in NWell, port vdd) |
| inner_width, inner_height | the free interior in um, each a multiple of the 0.5 um placement grid, so that any primitive outline of that size fits inside |
| width | width of the diffusion band in um; at least a contact with its Activ enclosure (0.3 um, Cnt.c) |
| well | nwell rings only: band (the default) or filled |

A ring has one port and its subcircuit holds no device.

## Layout of the guard rings

The ring is a band of diffusion with Metal1 of the same width over it, drawn as four rectangles round the interior. Contacts run along the bottom and top bands from corner to corner and up the sides between them, in as many rows as the band holds, never closer than the contact pitch of 0.34 um (0.36 um where more than four rows trigger the array spacing Cnt.b1) and never further apart than twice that pitch. A substrate ring has a pSD band round its diffusion. An n-well ring has an NWell band, or with `well = "filled"` one NWell over the band and the interior, so that the PMOS parts inside share the ring's well and vdd ties their bodies. The port label sits on the bottom band's Metal1.

The interior starts on the placement grid of the ring's outline, and the space between the interior and the ring's diffusion is worked out from the kit's rules so that a primitive whose outline fills the interior breaks none of them:

| Ring | Space to the interior (um) | Rules that set it |
|---|---|---|
| substrate | 0.49 | pSD.c + pSD.b to an inner pSD, pSD.d to inner n+ diffusion, NW.f to an inner NWell |
| nwell, band | 2.04 | NW.e + NW.b1 (1.8 um of PWell) to an inner NWell on another net |
| nwell, filled | 0.22 | M1.e and Act.b; only PMOS parts and n-well ties may go inside |

The band n-well ring keeps the wide PWell that the kit's deck asks for between NWells of different nets, because a PMOS array inside it has its own well until the level above ties that well to vdd. NBL.d (2.2 um) then holds as well, because the deck derives nBuLay 1 um (NW_NBL) inside every NWell wider than about 3 um. The test tests/python/test_ring_enclosure.py places nine primitives in the interior corners of their rings (NMOS and PMOS arrays and a pair, in all three kinds of ring) and runs the kit's DRC deck over them. It finds no violation, and it finds some when the NMOS array is pushed 1 um into its ring.

## Design file of the resistor array

```toml
cell = "resistors_large"
primitive = "resistors"

[resistors]
segment_width = 2.0
segment_length = 16.0
segments = [8, 8]
pattern = "1221122112211221"
connection = "parallel"
dummies = 2
```

| Key | Meaning |
|---|---|
| segment_width | width of each rppd segment in um, at least 0.5 um (Rppd.a) |
| segment_length | length of each segment's body between its contact heads in um, at least 0.5 um (Rppd.e) |
| segments | segments of each matched resistor; resistor k is the k-th entry, at most nine |
| pattern | the resistor of each segment from left to right, as the digit k; resistor k appears as often as it has segments |
| connection | series or parallel, the same for every resistor |
| dummies | dummy segments at each end of the row, 0 or more |

The ports are a and b of each resistor in order (a1, b1, a2, b2 and so on), then sub. The subcircuit holds one rppd per segment, XR1_1 onwards, with sub as its third terminal. Series segments are chained in their order in the pattern through the nets r1_1, r1_2 and so on. Dummies are not listed.

## Layout of the resistor array

The segments stand side by side, 0.24 um apart (the wide-metal spacing of Metal1 and Metal2, which is above Gat.b), under one pSD, one SalBlock over the bodies and one EXTBlock, with PolyRes over each body. Each head holds a row of contacts exactly 0.2 um from the SalBlock (Rppd.c), as the kit's device recognition asks. Every resistor owns one Metal2 track above the row and one below it, as wide as a segment, and each head reaches its resistor's track through a Metal1 stub and a Via1 array. The tracks lie in opposite orders above and below, so every resistor has one near and one far stub.

In parallel, pin a of every resistor sits at the left end of its upper track and pin b at the right end of its lower track, and both tracks span all the active segments. The path along the tracks from a through any segment to b is then the same length for every segment. In series, neighbouring segments of a resistor are joined in turn at the top and the bottom, and the chain's ends run out to the edges of the active span, where a and b sit.

The dummies have both heads on Metal1 bars that run out to a substrate ring round the whole array. The ring is drawn by the guard-ring generator with one row of contacts and carries the pin sub, so sub is the only net that taps the substrate and every segment's third terminal is on it.

Segments wider than 10 um draw stubs and tracks wider than the M1.f and Mn.f width, so they stand 0.6 um apart, their tracks 0.6 um apart, and the ring 0.38 um further out. The stubs and tracks of a segment wider than 30 um would need slits (Slt.c), so such a segment is refused with the widest that passes, 30 um. For a lower resistance, put segments in parallel.

## Design file of the capacitor array

```toml
cell = "capacitors_large"
primitive = "capacitors"

[capacitors]
unit_width = 8.0
unit_height = 8.0
units = [8, 8]
pattern = "12212112"
dummies = 1
```

| Key | Meaning |
|---|---|
| unit_width, unit_height | MIM of one unit cell in um, each at least 1.78 um, so that the top plate holds a TopVia2 (TV2.c), and never below MIM.a (1.14 um) or MIM.f (1.3 um^2) |
| units | unit cells of each matched capacitor; capacitor k is the k-th entry, at most nine |
| pattern | the capacitor of each column of the core from left to right, as the digit k |
| dummies | rings of dummy units round the core, 0 or more |

Every column holds the same number of units, units[k] divided by the number of columns of capacitor k, and a design whose capacitors would need different column heights is refused. The ports are top and bottom of each capacitor in order (top1, bottom1, top2, bottom2 and so on), then vss when the array has dummies. The subcircuit holds one cap_cmim per unit, XC1_1 onwards, with its top plate first. Dummies are not listed.

## Layout of the capacitor array

Every unit is a MIM over Metal5 with an array of Vmim cuts (0.42 um at 0.84 um, as the kit's own device) up to TopMetal1. The units of a column share one Metal5 bottom plate and one TopMetal1 top plate, and MIMs stand 1.8 um apart both ways, the largest of MIM.b, TM1.b, MIM.e and twice MIM.c plus the wide-metal spacing of Metal5. The column pitch is at least 4 um (TM2.a + TM2.b), so that a TopMetal2 strap fits over each column, at most 5 um wide because of the recommended rule TM2.bR. Top plates rise through TopVia2 arrays over each unit to their column's TopMetal2 strap, and bottom plates drop through Via4 rows beside each unit to a Metal4 strap under the column. The straps run out over and under the dummy rings, where no TopMetal1 may cross a MIM of another net, to one bus per plate beyond the rings (TopMetal1 for top plates, Metal5 for bottom plates), and every bus spans the whole core. Capacitor 1 leaves with its top plate upwards and its bottom plate downwards, capacitor 2 the other way round, and further pairs of capacitors follow the same rule.

The kit asks for slits in any metal wider than 30 um both ways (Slt.c), except Metal5 and TopMetal1 over a MIM. A bottom plate's Metal4 strap is as wide as the plate, so a plate wider than 30 um (a unit wider than 28.8 um) leaves by equal Metal4 bars no wider than 30 um, 0.6 um apart (Mn.f), each with its own Via4 rows. The largest unit, 75 x 75 um at MIM.g, leaves by three bars of 25 um. No other metal of the array can be that wide: TopMetal2 straps stay at 5 um, and the buses are one TopVia2 with its enclosure wide.

In capacitors_large the pattern 12212112 and the mirrored exits make the layout map onto itself under a turn of 180 degrees with the two capacitors exchanged, so both see exactly the same wiring. Each capacitor also has one pair of its own columns side by side, whose plates couple across the gap into its own capacitance. The pattern 1221 of the smaller arrays, where only capacitor 2 has neighbouring columns, reads -0.178 % on capacitors_small and -0.163 % on capacitors_medium at ff_cold in the capacitors bench (see its section), and gave 0.10 % on the 8 um units of capacitors_large in an earlier one-off run outside CI.

The dummy units have their own MIM and Vmim cuts. Their Metal5 and TopMetal1 are drawn as continuous bands round the core and tied together through TopVia1 cuts in the gaps between dummies, outside every MIM, so both plates of every dummy are on vss and LVS drops them. The pin vss lies on the left band's TopMetal1. A capacitor array has no substrate tie, and its extracted netlist names the substrate under it as a node of its own.

## Primitive cells

The cells in designs/primitives are built by `make` and signed off by `make check`. Their drc, lvs, pex and lef checks pass in `signoff run signoff/primitives.toml`, but for the lvs of the guard rings, which is explained below their table, and the drc of the maximum corners, which is explained under Maximum corners. The bench mos measures the largest NMOS array. The benches mirror, pair, resistors and capacitors each measure every cell of their kind, sizes and rule corners alike, and report the worst, while their mismatch samples are read on the largest cell.

| Cell | Device | Finger width (um) | Length (um) | Pattern | Fingers per device | Dummies per end | Sources | Strap width (um) |
|---|---|---|---|---|---|---|---|---|
| nmos_array_small | nmos | 1.0 | 0.13 | AABB | 2 | 1 | joined | 0.5 |
| nmos_array_medium | nmos | 2.0 | 0.25 | AABBAABB | 4 | 2 | separate | 0.5 |
| nmos_array_large | nmos | 2.0 | 0.5 | (AABB) x 8 | 16 | 2 | joined | 1.0 |
| pmos_array_small | pmos | 1.0 | 0.13 | AABB | 2 | 1 | joined | 0.5 |
| pmos_array_medium | pmos | 2.0 | 0.25 | AABBAABB | 4 | 2 | separate | 0.5 |
| pmos_array_large | pmos | 2.0 | 0.5 | (AABB) x 8 | 16 | 2 | joined | 1.0 |
| nmos_array_minimum | nmos | 0.3 | 0.13 | AABB | 2 | 1 | joined | 0.2 |
| pmos_array_minimum | pmos | 0.3 | 0.13 | AABB | 2 | 1 | separate | 0.2 |
| pmos_array_long | pmos | 5.0 | 1.0 | AAAA | 4 | 3 | joined | 2.0 |
| nmos_array_maximum | nmos | 10.235 | 249.12 | AA | 2 | 1 | joined | 4.26 |
| pmos_array_maximum | pmos | 10.235 | 249.085 | AA | 2 | 1 | joined | 4.26 |

The last five are rule corners of the generator rather than sizes of the library. The two minimum cells hold every parameter at its kit rule, and the long cell has wide straps running beside the body tie, where the kit's wide-metal spacing (M1.e) applies.

| Mirror | Device | Finger width (um) | Length (um) | Ratio | Reference units | Units (reference A) | Dummies per end | Strap width (um) |
|---|---|---|---|---|---|---|---|---|
| mirror_small | nmos | 1.0 | 0.5 | 1:1 | 2 | BAAB | 1 | 0.5 |
| mirror_medium | pmos | 2.0 | 0.5 | 1:2 | 1 | BAB | 2 | 0.5 |
| mirror_large | nmos | 2.0 | 0.5 | 1:4 | 2 | BBABBBBABB | 2 | 1.0 |
| mirror_minimum | pmos | 0.3 | 0.13 | 1:1 | 2 | BAAB | 0 | 0.2 |
| mirror_maximum | nmos | 10.455 | 165.95 | 1:1 | 1 | AB | 1 | 2.76 |

| Pair | Device | Finger width (um) | Length (um) | Unit fingers | Groups per row | Fingers per device | Dummies per end | Strap width (um) |
|---|---|---|---|---|---|---|---|---|
| pair_joined_small, pair_separate_small | nmos | 1.0 | 0.13 | 2 | 1 | 8 | 1 | 0.5 |
| pair_joined_medium, pair_separate_medium | nmos | 2.0 | 0.25 | 2 | 2 | 16 | 2 | 0.5 |
| pair_joined_large, pair_separate_large | nmos | 2.5 | 0.13 | 2 | 2 | 16 | 2 | 1.0 |
| pair_minimum (separate) | nmos | 0.3 | 0.13 | 2 | 1 | 8 | 0 | 0.2 |
| pair_pmos (joined) | pmos | 2.0 | 0.13 | 2 | 1 | 8 | 1 | 0.5 |
| pair_maximum (separate) | nmos | 11.435 | 99.315 | 2 | 1 | 8 | 1 | 1.76 |
| pair_joined_maximum (joined) | nmos | 10.455 | 99.42 | 2 | 1 | 8 | 1 | 2.76 |

mirror_minimum and pair_minimum are rule corners, with every parameter at its kit rule and straps as narrow as a Via2 allows. pair_pmos is the PMOS form, as the VGA's cross-coupled load pair would use it.

The large pair has the 40 um by 0.13 um devices of the VGA's input pair in the plan's feasibility study, as 16 fingers in place of 20, because the two rows of ABBA groups need a multiple of 8.

| Ring | Kind | Interior (um) | Band width (um) | Contact rows | Outline (um) |
|---|---|---|---|---|---|
| ring_sub_small | substrate | 5.5 x 7.5 | 0.3 | 1 | 7.5 x 9.5 |
| ring_sub_medium | substrate | 11.5 x 16 | 0.7 | 2 | 14.5 x 19 |
| ring_sub_large | substrate | 34 x 25 | 1.0 | 3 | 38 x 29 |
| ring_nwell_small | nwell, band | 6 x 5.5 | 0.3 | 1 | 12 x 11.5 |
| ring_nwell_medium | nwell, filled | 11.5 x 9.5 | 0.7 | 2 | 14.5 x 12.5 |
| ring_nwell_large | nwell, band | 34 x 11 | 1.0 | 3 | 41 x 18 |
| ring_sub_maximum | substrate | 978 x 978 | 10 | 27 | 1000 x 1000 |
| ring_nwell_maximum | nwell, band | 975 x 975 | 10 | 27 | 1000 x 1000 |

Each interior of the small, medium and large rings fits a cell of the library: nmos_array_small, pair_joined_small, nmos_array_large, pmos_array_minimum, pmos_array_medium and pmos_array_large in that order. The ring cells pass drc, pex and lef in signoff. Their lvs stays open on signoff/pending with a reason that starts with 'tool:', because signoff's analog LVS fails every schematic that holds no device and a guard ring holds none. The kit's KLayout LVS deck, run on ring_sub_small outside CI, extracted no circuit at all and reported that the netlists do not match. `babka check-rings`, run by `make check` on every ring cell and on the resistor arrays, stands in: it proves each ring closed and finds its port label on the ring's Metal1.

| Resistor array | Segment (um) | Segments | Pattern | Connection | Dummies per end | Each resistor at tt (ohm) | Outline (um) |
|---|---|---|---|---|---|---|---|
| resistors_small | 0.5 x 4 | 2 and 2 | 1221 | series | 1 | 4343 | 7 x 10 |
| resistors_medium | 1 x 8 | 4 and 4 | 12211221 | series | 1 | 8501 | 15 x 16 |
| resistors_large | 2 x 16 | 8 and 8 | (1221) x 4 | parallel | 2 | 262.8 | 47.5 x 28 |
| resistors_minimum | 0.5 x 0.5 | 1 and 1 | 12 | series | 0 | 393.9 | 4 x 6.5 |
| resistors_maximum | 30 x 875.12 | 1 and 1 | 12 | series | 1 | 7583.7 | 125.5 x 1000 |

| Capacitor array | Unit (um) | Units | Pattern of columns | Dummy rings | Each capacitor at tt (fF) | Outline (um) |
|---|---|---|---|---|---|---|
| capacitors_small | 4 x 4 | 2 and 2 | 1221 | 1 | 49.3 | 35 x 31.5 |
| capacitors_medium | 5 x 5 | 4 and 4 | 1221 | 1 | 153.2 | 41 x 41.5 |
| capacitors_large | 8 x 8 | 8 and 8 | 12212112 | 1 | 778.2 | 98 x 53.5 |
| capacitors_minimum | 1.78 x 1.78 | 3, 6 and 3 | 2132 | 2 | 15.1, 30.2 and 15.1 | 31.5 x 46 |
| capacitors_maximum | 75 x 75 | 1 and 1 | 12 | 0 | 8449.5 | 153.5 x 91 |

The values at tt are those of the kit's models for the drawn devices alone, without wiring. resistors_minimum and capacitors_minimum are rule corners: the first holds every length at the rppd rules, the second has three capacitors of the smallest unit that holds a TopVia2 in two dummy rings. resistors_large is a matched pair near 260 ohm in parallel, where the wiring weighs most against the 0.5 % ratio limit (10 ohm of wiring difference on 1 kohm would break it). The small, medium, large and minimum cells pass drc, lvs, pex with parasitics "rc", and lef in signoff. Magic extracts the rppd and cap_cmim devices with their wire and via resistance (179 wiring resistors in resistors_large and 176 in capacitors_large in the sign-off run of this commit), and LVS drops the dummies, whose terminals all lie on sub or vss.

### Maximum corners

Every generator has a cell at the top of its accepted ranges, two for the pair. Each was found by building on the 5 nm grid (0.5 um for a ring's interior), and one step more on any of its lengths is refused:

| Cell | One step further | Refused by |
|---|---|---|
| nmos_array_maximum, pmos_array_maximum | finger_width, strap_width | LU.b or LU.a, the latch-up distance of 20 um from the body tie |
| nmos_array_maximum, pmos_array_maximum | length | the drawn outline, 1000.5 um wide |
| mirror_maximum, pair_maximum, pair_joined_maximum | finger_width, strap_width | LU.b |
| mirror_maximum, pair_maximum, pair_joined_maximum | length | the drawn outline, 1000.5 um wide |
| resistors_maximum | segment_width | Slt.c, as the stubs and tracks as wide as a segment would need slits past 30 um |
| resistors_maximum | segment_length | the drawn outline, 1000.5 um tall |
| capacitors_maximum | unit_width, unit_height | MIM.g, 5625 um2 |
| ring_sub_maximum, ring_nwell_maximum | width | the band bound of 10 um |
| ring_sub_maximum, ring_nwell_maximum | inner_width and inner_height | the drawn outline, 1000.5 um wide |

In a transistor row the fingers and the straps and tie below them share the latch-up distance. The straps take the widest width that still leaves 10 um of fingers, and the fingers take the rest. The gate length is then the longest that keeps the outline within 1 mm with the fewest fingers the benches can measure: one device of two fingers in the arrays, a 1:1 mirror of one reference unit, and one group of two-finger units in the pairs, each with one dummy at each end. The pair is drawn with both source forms, because separate sources put four tracks below each row instead of three. Its straps are therefore narrower (1.76 um against 2.76 um) and its fingers wider (11.435 um against 10.455 um).

The segments of resistors_maximum are 30 um wide, the widest that Slt.c allows, and 875.12 um long, the longest that then fits the 1 mm height beside the four 30 um tracks. The cell is 125.5 um wide, with one dummy at each end. The MIM unit of capacitors_maximum is the largest that MIM.g allows, and the n-well ring's interior is 3 um smaller than the substrate ring's because its well reaches further beyond the band.

The maximum corners pass drc, lvs (but for the rings, as above), pex and lef in signoff. Built with the generators as they stood before these corners were added, seven of the nine failed drc: M1.f beside the Metal1 block of each long dummy, Slt.c.M1 where the two rows of a pair joined their dummy blocks through the shared body tie into one block 100 um by 41 um, Slt.c.M1, Slt.c.M2 and M1.f in a resistor array of 124 um segments, and Slt.c.M4 under each 75 um MIM unit. doc/design_review.rst gives each finding and its repair (W1 to W8).

## Block descriptions

A block is assembled by the tiler from primitive instances and a routing description, and `babka build` writes its GDS, ngspice subcircuit and LEF as it does for a primitive. A block description is a TOML file under designs/blocks. It names the block's ports, places each instance in a row and a column of the shared placement grid, and routes each net on a trunk in a gap of that grid. Nothing in it is an absolute coordinate, so a change of a device size moves the layout and the routes follow.

```toml
cell = "pair_and_sink"
ports = ["inp", "inn", "dp", "dn", "bias", "vss"]

[[instance]]
name = "pair"
row = 1
column = 0
design = "../primitives/pair_separate_small.toml"

[[instance]]
name = "sink"
row = 0
column = 0
[instance.mos_array]
device = "nmos"
finger_width = 2.0
length = 0.5
pattern = "AAAA"
dummies = 1
sources = "joined"
strap_width = 0.5

[[instance]]
name = "ring"
surround = true
[instance.ring]
kind = "substrate"
width = 0.5

[[net]]
name = "vss"
pins = ["ring.vss", "sink.s", "sink.b", "pair.b"]
label_pins = ["ring.vss"]
trunk = { metal = "Metal3", column_gap = 0, track = 0 }
width = 1.0
rail = true

[[net]]
name = "dp"
pins = ["pair.da"]
trunk = { metal = "Metal3", column_gap = 0, track = 1 }

[[net]]
name = "inp"
pins = ["pair.ga"]
trunk = { metal = "Metal3", column_gap = 0, track = 2 }

[[net]]
name = "tail"
pins = ["pair.sa", "pair.sb", "sink.da"]
trunk = { metal = "Metal3", column_gap = 1, track = 0 }

[[net]]
name = "dn"
pins = ["pair.db"]
trunk = { metal = "Metal3", column_gap = 1, track = 1 }

[[net]]
name = "inn"
pins = ["pair.gb"]
trunk = { metal = "Metal3", column_gap = 1, track = 2 }

[[net]]
name = "bias"
pins = ["sink.ga"]
trunk = { metal = "Metal3", column_gap = 1, track = 3 }
```

This is tests/cases/blocks/readme_example.toml with the design path as seen from designs/blocks. The test suite builds it, and it passes drc, lvs and lef in signoff. The pair's sources both join the net tail, and the sink's gate is the port bias.

| Key | Meaning |
|---|---|
| cell | name of the block's cell and subcircuit |
| ports | the block's ports in subcircuit order; each is the net of the same name |
| instance.name | name of the instance, used in pin names such as pair.da |
| instance.design | path of a primitive design file, relative to the description |
| instance.KIND | an inline primitive table, where KIND is mos_array, mirror, pair, resistors, capacitors or ring, with the keys of that primitive's design file |
| instance.row, instance.column | slot in the grid, counted from 0 at the lower left |
| instance.orientation | R0 (the default), MX (mirrored about the x axis, so upside down), MY (mirrored about the y axis, so left to right) or R180 |
| instance.align | left, centre (the default) or right: where an instance narrower than its column stands across it |
| instance.surround | true for a guard ring drawn round every other instance and route; its interior comes from the block, so the ring table gives kind and width only, and an n-well ring keeps its band well |
| net.name | name of the net in the subcircuit |
| net.pins | instance pins the net joins, as instance.pin |
| net.trunk | metal (Metal1 to TopMetal2), column_gap or row_gap, and track; or a list of such tables for a net with several trunks |
| net.width | trunk width in um, where the default of 0.5 um (or the metal's least width) is too narrow for the net's current |
| net.rail | true for a supply that runs the whole length of its gap rather than from its first pin to its last |
| net.label_pins | instance pins that also carry the port's pin and label in the top cell; a surrounding ring's pin must be one of them |

Column gap k lies left of column k, and the last column gap lies right of every column. Row gap k lies below row k. Tracks are counted from the left of a column gap and from the bottom of a row gap. Every pin of every instance must be joined to a net. SPICE reads names without their case, so two instances, nets or ports whose names differ only in case are refused.

A size file gives a description other device sizes without repeating its routing. It names the description with `block` and changes values of the instances' primitive tables in [size.INSTANCE] tables. It may change nothing else, and every key it changes must already be in that instance's table.

```toml
cell = "stage_small"
block = "stage.toml"

[size.pair]
finger_width = 1.0
```

An error in a changed instance names the size file, and an error in an inline primitive names the instance before the key (`tail_a.mirror.ratio`).

## Placement and routing of a block

Each column is as wide as its widest instance and each row as tall as its tallest. An instance stands at the bottom of its slot, centred across the column on the placement grid unless it is aligned to one side. Between neighbouring columns and rows, and between instances with only empty rows or columns between them, the tiler leaves the larger of two gaps: the one the kit's spacing rules need between the shapes of the instances on either side (from each layer's margin to the outline, for Activ, GatPoly, pSD, NWell, SalBlock, EXTBlock, Cont, MIM and every metal, and for NWell and pSD against Activ), and the one the gap's tracks need. Tracks are laid side by side from the low side of the gap, each as wide as its widest trunk or via pad, with the wide-metal spacing of the metals they share between them (kept across an unused track) and the kit spacing to the instances on either side. A gap at the edge of the block keeps half of that spacing to the edge. Every gap is rounded up to the placement grid. An instance's metal shape wider than 10 um both ways counts as standing 0.38 um nearer its outline than it does, so every gap beside it keeps the 0.6 um of M1.f or Mn.f. Trunks and rails are at most 10 um wide, so none of them needs that spacing or a slit.

A trunk is a straight wire along its track, vertical in a column gap and horizontal in a row gap. A pin joins its net's trunks in one of two ways. Where a trunk runs across the pin, as a vss rail runs across the bands of a surrounding ring, a via stack stands where they cross, on every trunk that does. Otherwise the pin's shape nearest any trunk of the net is extended on its own metal straight to that trunk (the branch), as wide as the pin or as the trunk where the pin is wider, and a via stack joins the branch to the trunk. A via stack has a pad on every metal between the two, as wide as the track and as long as the largest of the metals' least width and least area and the enclosure of one cut of every via, with an array of cuts of each via in that pad. Where two stacks of one net overlap, the cuts of the first serve both. The trunk runs from its first stack to its last, or the whole length of its gap for a rail. Trunks of one net are joined where a horizontal and a vertical one cross, and by any pin that several of them cross, and a net whose trunks are not all joined that way is refused. The stage's vss is such a net: two rails, one each side of its core, both crossing its ring. A branch runs straight out of its pin, so a pin drawn as a horizontal strap reaches only a vertical trunk, and a horizontal trunk reaches only a pin it crosses or one that faces it. Plan the columns so that every pin faces a gap that holds its net's trunk.

The via stacks, branches and trunks are drawn with the same via and metal rules as the primitives (draw.rs). The GDS holds each primitive as its own cell, placed in the block's top cell, which holds the routes, the pin of every port on the whole trunk of its net, and a copy of each label pin's shapes as a pin with the port's label. Instances whose primitive tables are equal share one cell, named after the block and the first such instance, and an instance from a design file keeps that design's cell name. The subcircuit holds every primitive subcircuit the block uses and then the block's own, with one line per instance, so LVS sees the transistors of every primitive. The outline is the placement-grid box round the instances, the gaps and every route shape. The LEF has that outline (that of the surrounding ring, where there is one), the port pins, and every other metal of the block and its primitives as obstruction.

A ring placed in a block reads its label from the block's top cell, so the block must label every ring it holds (see the ring-closure check). The stage labels its substrate ring and the substrate ring of its resistor array with vss through label_pins, and `make check-rings` runs the check on every block cell.

### Refusals

A description that cannot be drawn is refused with exit status 2 and no view written. The message names the file, the net, instance or key, and the reason. The cases are in tests/cases/blocks and the tests in crates/babka/tests/tiler.rs.

| Refusal | Case | Message (after the file name) |
|---|---|---|
| unknown instance | unknown_instance | key 'net g': pin middle.ga: there is no instance 'middle' |
| unknown pin | unknown_pin | key 'net s': instance 'right' has no pin 'sx' (its pins: da, ga, s, b) |
| a net with one pin that is no port | net_one_pin | key 'net d1': joins only one pin (left.da) and is no port, so it connects nothing |
| two instances that overlap | overlapping_instances | key 'instance right': overlaps instance left: both sit in row 0, column 0 |
| a pin joined to two nets | pin_on_two_nets | key 'net b': pin left.s is joined to net s as well |
| routes of two nets crossing on one metal | crossing_routes | key 'net d1': its route and that of net g cross on Metal2 near 4.750 2.750 um |
| routes of two nets sharing a track segment | shared_track | key 'net g': its route and that of net s share a segment of track 0 of column gap 1 on Metal3 near 5.750 5.000 um |
| a trunk off the grid | trunk_off_grid | key 'net d2': trunk is off the grid: column_gap 3 lies beyond the 3 gaps of 2 columns (0 to 2) |
| a port no net reaches | port_without_net | key 'port out': no net reaches it (a port is the net of the same name) |
| a pin no net joins | pin_on_no_net | key 'instance right': pin right.b is joined to no net |
| a route into an instance's metal of another net | route_into_instance | key 'net d1': its route runs into metal of instance left on Metal2 near 2.180 5.000 um, which is not on the net |
| a trunk below its metal's least width | trunk_too_narrow | key 's.width': breaks kit rule Mn.a: 100 nm is narrower than the 200 nm that Metal3 needs |
| a surrounding instance that is not a ring | surround_not_ring | key 'right.surround': only a guard ring can surround the block |
| a size file naming an unknown instance, an unknown key or a routing key | size_unknown_instance, size_unknown_key, size_routing_key | key 'size.middle', 'size.left.fingers' or 'ports' |
| names that differ only in case | review/case_only_names | key 'net D1': two nets have this name, when case is not counted |
| a surrounding ring without its label pin | review/ring_unlabelled | key 'instance ring': the ring's pin must be among the label_pins of its net, ... |
| a surrounding n-well ring with a filled well | review/ring_filled_nmos, review/ring_filled_pmos | key 'ring.ring.well': a surrounding ring keeps a band well, ... |
| via stacks of one net too close to share or to hold both cut arrays | review/same_net_notch | key 'net d': two via stacks come 200 nm apart on Via2.drawing, ... |
| a trunk width off the grid or below its metal's width | review/trunk_width_off_grid, review/top_metal_rule_name | key 'g.width': breaks kit rule grid (or TM1.a) |
| a cell name that another cell of the block takes | review/cell_name_clash | key 'instance ring': cell name clash_ring is taken by another cell of the block |

Two routes of different nets on one metal that come closer than the kit's spacing (the spacing that the wider of the two shapes asks, by M1.e and M1.f or Mn.e and Mn.f) are refused in the same way. A route that comes too close to an instance's metal is refused unless that metal touches a pin of the route's own net, which is the only connectivity the tiler reads inside a primitive. Two shapes of one net that neither touch nor keep the spacing, with no shape of the net filling the space between them, leave a notch and are refused too. The cases in tests/cases/blocks/review come from probes of the tiler, and doc/design_review.rst gives each finding (T2 to T11).

## The stage

The tiler's first block is a degenerated differential stage, the core of the VGA's candidate D cell, built from every primitive kind. An NMOS common-centroid pair with separate sources (pair) carries the input, a one-device MOS array between its sources (mr) sets the degeneration from the control vgr, two current mirrors (tail_a and tail_b) make the two tail sinks from the one reference current into ibias, two rppd load resistors in one array (loads) go to vdd, and two cap_cmim arrays of one capacitor each (caps_p and caps_n) couple the drains to the outputs. A substrate ring surrounds everything, and the stage has no PMOS or n-well part. The description is designs/blocks/stage.toml, and the size files stage_small.toml, stage_medium.toml and stage_large.toml change only the finger width of the transistors.

| Port | Function |
|---|---|
| vdd, vss | 1.2 V supply and ground, the only net on the substrate ring |
| inp, inn | differential input, gates of the pair |
| outp, outn | differential output, top plates of the coupling capacitors |
| vgr | gate of the degeneration device |
| ibias | 50 uA reference current sunk into the block, 25 uA in each mirror's diode |

| Instance | Primitive | Small | Medium | Large |
|---|---|---|---|---|
| tail_a, tail_b | mirror, ratio 15, 2 reference units, l = 0.5 um | 4u and 60u | 8u and 120u | 16u and 240u |
| pair | pair, 16 fingers per device, l = 0.13 um, straps 1 um | 16u | 32u | 64u |
| mr | mos_array AAAA, l = 0.13 um | 4u | 8u | 16u |
| loads | resistors, 2 segments of 2 um x 2 um in series each, 587 ohm at tt | same | same | same |
| caps_p, caps_n | capacitors, 4 units of 7 um x 7 um each, no dummies, 298.5 fF at typ | same | same | same |
| Outline | | 120 x 61 um | 120 x 62 um | 120 x 67.5 um |

The mirrors' ratio of 15 turns each diode's 25 uA into 375 uA per side, so the stage draws 0.72 mA (small), 0.77 mA (medium) and 0.84 mA (large) at tt. The sinks' drains follow the input devices' source voltage, which rises with their width, and at l = 0.5 um the copied current moves with it by 6 % to 8 % per 100 mV. The input common mode of 1.0 V covers the small stage's gate-source voltage and its sink's Vdsat at ss_hot with 120 mV to spare.

The loads were first sized at 1.1 kohm, where the stage had 3.9 dB of gain at 100 MHz (medium, tt). The drain pole then lay near 1.8 GHz, below the 2.2 GHz per cell of the VGA plan, and every femtofarad of extracted wiring cost about 0.03 dB at 1 GHz. With one shared capacitor array and a single column of instances, the extracted stages lost up to 4.1 dB at 1 GHz in the bench below. These changes took the loss inside the limit:

| Change | Worst loss at tt (dB) |
|---|---|
| first layout: one column, one capacitor array with a dummy ring, 1.1 kohm loads | 4.08 |
| the pair's drains, loads and capacitors next to one gap, the tails in a column of their own, dp and dn apart, two capacitor arrays without dummies, outputs on TopMetal1, pair straps of 0.5 um | 1.61 |
| loads of 590 ohm, which put the drain pole near 3.5 GHz, and pair straps of 1 um, which lower the resistance in series with MR | 0.73 |

Each figure is the largest loss over the three sizes in `signoff sim` runs of the bench at tt during this issue. At the middle step the extracted netlists with every wiring resistance set to 1 milliohm still lost 1.18 dB at 1 GHz, and with every wiring capacitance removed 0.48 dB, so capacitance at the drains was the larger part. At 590 ohm the stage has -1.1 dB of gain at 100 MHz (medium, tt) with vgr = 1.1 V, near the middle of a VGA cell's range, and the drain pole lies above the plan's 2.2 GHz. The bench and the row stage_gain_loss run at vgr = 1.1 V. At lower vgr, and most where mr is off, the capacitance of the extracted source trunks bypasses mr at high frequency. The extracted stage's gain then rises with frequency and stands several dB above its kit circuit's at 1 GHz, and the stage fails stage_gain_loss there.

The placement, from the lower left:

| Row | Column 0 | Column 1 | Column 2 |
|---|---|---|---|
| 2 | | loads | caps_n |
| 1 | tail_b | pair | caps_p |
| 0 | tail_a | mr (left) | |

| Gap | Tracks from the left |
|---|---|
| column gap 0 | vss rail, ibias |
| column gap 1 | sp, sn (1 um wide), vdd rail |
| column gap 2 | dp, inp, inn, dn, vgr, vss rail |
| column gap 3 | outp, outn on TopMetal1 |

vss runs as two rails, one each side of the core, which the surrounding ring joins, so every body tie reaches a rail on its own side. mr stands at the left of its column, next to the source trunks, which keeps the degeneration's wiring short. The inputs lie between the two drain trunks, so dp and dn do not run side by side.

| Check | Result (sign-off run on commit 31af3f1) |
|---|---|
| drc | no violation on all three sizes |
| lvs | 19 devices and 8 ports match on all three sizes |
| pex | 295.0, 319.0 and 365.1 fF of wiring (small, medium, large) |
| lef | pins and size pass |
| stage_gain_loss | 0.796 dB at most, at ss_hot on stage_large |
| ring check | `make check-rings`: 2 rings closed (the stage's ring and the loads' ring), each labelled vss |
| Python reference | 19 devices of each size match their description |

`babka build` takes 18 ms (small), 19 ms (medium) and 18 ms (large) for a stage, the mean of 20 runs each on one core of the development machine, on commit e212643.

## Bench stage

benches/stage.sp instantiates stage_small, stage_medium and stage_large, and beside each the same circuit written from kit devices in the deck (stage_small_kit and so on). tests/python/test_stage_kit.py holds every kit circuit to its size file, device by device and terminal by terminal, through the Python reference. Every stage gets the same inputs and its own supply sense, reference and loads:

| Node | Drive |
|---|---|
| inp, inn | 1.0 V, AC 0.5 and 0.5 at 180 degrees |
| vgr | 1.1 V |
| ibias | 50 uA from an ideal source |
| outp, outn | 100 fF to ground and 1 Mohm to 1.0 V |

The 1 Mohm bias resistors put the outputs' high-pass corner at 0.4 MHz, so at 100 MHz the coupling capacitor and the 100 fF form a plain divider of 0.749 (-2.51 dB). The deck prints, per size, `stage_<size>_gain_100mhz_db`, `stage_<size>_gain_1ghz_db`, the same with `_kit`, and `stage_<size>_loss_100mhz_db` and `stage_<size>_loss_1ghz_db` (kit gain minus block gain). It also prints each stage's supply current and the kit circuits' headroom (Vds - Vdsat of the sinks and of the input devices). The figure stage.gain_loss_db is the largest magnitude of the six losses, which the project's own row stage_gain_loss limits to 1 dB at tt, ss_hot and ff_cold. The magnitude is taken because signoff fails a figure that meets a lone max only by being negative, and an extracted stage with more gain than its kit circuit must count as well. The deck computes the figure itself, so the bench has no post script.

The sign-off run on commit 31af3f1 printed, in dB:

| Corner | Size | Gain 100 MHz, extracted / kit | Gain 1 GHz, extracted / kit | Loss 100 MHz / 1 GHz |
|---|---|---|---|---|
| tt | small | -3.809 / -3.768 | -4.630 / -4.126 | 0.042 / 0.504 |
| tt | medium | -1.188 / -1.091 | -2.134 / -1.504 | 0.098 / 0.630 |
| tt | large | 1.344 / 1.487 | 0.221 / 0.950 | 0.143 / 0.729 |
| ss_hot | small | -3.586 / -3.548 | -4.555 / -3.986 | 0.037 / 0.569 |
| ss_hot | medium | -0.978 / -0.890 | -2.089 / -1.390 | 0.089 / 0.699 |
| ss_hot | large | 1.550 / 1.681 | 0.242 / 1.038 | 0.131 / 0.796 |
| ff_cold | small | -4.033 / -3.983 | -4.719 / -4.273 | 0.050 / 0.445 |
| ff_cold | medium | -1.257 / -1.141 | -2.060 / -1.481 | 0.115 / 0.578 |
| ff_cold | large | 1.383 / 1.552 | 0.413 / 1.100 | 0.169 / 0.687 |

The kit circuits' sinks keep 127 mV (small), 221 mV and 291 mV above Vdsat at ss_hot, and their input devices 343 mV or more. The supply current of each extracted stage lies within 0.8 % of its kit circuit's.

tests/python/test_stage_hand.py compares the printed 100 MHz gain of stage_medium_kit at tt with a hand calculation from its operating point: g_m = 4.511 mS, R_L = 586.9 ohm (the load's drop over its current), R_MR = 427.7 ohm (1/gds of MR at Vds = 0) and the output divider of 0.749. g_m R_L/(1 + g_m R_MR/2) times the divider gives 1.009 (0.08 dB), and the deck prints 0.882 (-1.09 dB), 0.87 of it, because the body effect (g_mb = 0.434 mS) adds to the degeneration and the input device's output resistance is only 5.5 R_L. With both terms the hand calculation gives 0.860 (-1.32 dB), within 3 %. The test holds the simple form to 0.7 to 1.02 of the printed gain, which a factor of 2 either way breaks, and the full form to 5 %, which tells R_MR/2 from R_MR.

tests/python/test_stage_bench.py runs the deck on hand-written stand-ins in tests/cases/stage_bench, which copy each stage's output times a chosen gain, and checks a loss just past and just inside 1 dB in both signs, the worst size and the worst frequency in both orders, and a missing cell, a cell without a port and a dead output, which leave no figure. Its listed miss is a stage with outp and outn exchanged, which prints a loss of 0 dB because the bench compares magnitudes. LVS is the check that sees such a swap.

## Bench mos

benches/mos.sp measures every MOS array of the library at |Vgs| = |Vds| = 0.8 V. Each array drives all its devices in parallel, and beside it a single sg13_lv_nmos or sg13_lv_pmos of the same total width, length and finger count sits directly on the deck's sources (w = 64 um, l = 0.5 um, ng = 32 for nmos_array_large). The NMOS arrays have their sources and bodies at 0 V and their gates and drains at 0.8 V. The PMOS arrays have their sources and bodies on a 1.2 V supply and their gates and drains at 0.4 V. Every drain has a sense source of its own, and the deck prints `<cell>_idsat_ref_ma` and `<cell>_idsat_array_ma`.

The post script benches/mos_post.py prints each cell's loss `<cell>_idsat_loss_pct`, 100 (I_ref - I_array) / I_ref, the current lost to the array's wiring. mos.idsat_loss_pct is the loss of largest magnitude over the eleven cells, with its sign, which the specification limits to 3 %, and post.log names the cell. On the extracted arrays (parasitics "rc") a `signoff sim` run of the bench on commit 7f14283 printed, in %:

| Cell | tt | ss_hot | ff_cold |
|---|---|---|---|
| nmos_array_small | 1.447 | 1.121 | 1.790 |
| nmos_array_medium | 1.581 | 1.171 | 2.131 |
| nmos_array_large | 1.301 | 0.934 | 1.854 |
| nmos_array_minimum | 0.751 | 0.562 | 0.973 |
| pmos_array_small | 0.775 | 0.602 | 1.041 |
| pmos_array_medium | 0.433 | 0.350 | 0.568 |
| pmos_array_large | 0.304 | 0.244 | 0.401 |
| pmos_array_minimum | 0.275 | 0.208 | 0.379 |
| pmos_array_long | 0.101 | 0.081 | 0.133 |

The worst cell is nmos_array_medium at every corner, 2.131 % at ff_cold. The maximum corners keep the same bias, because the bench sets voltages rather than a current, and their 249 um gates carry 6.6 uA (NMOS) and 0.59 uA (PMOS) at tt. In the sign-off run of commit da1bc1d they lost 0.0079 %, 0.0056 % and 0.0120 % (nmos_array_maximum) and 0.0053 %, 0.0020 % and 0.0081 % (pmos_array_maximum) at tt, ss_hot and ff_cold, and the other cells printed the figures of the table. The PMOS arrays lose less, and they also carry less current at this bias (1.016 mA in pmos_array_large against 5.370 mA in nmos_array_large at tt).

The test tests/python/test_mos_extracted.py compares the tt loss of nmos_array_large with a hand calculation. It reduces the extracted wiring to an effective source resistance (0.556 ohm) and drain resistance (0.486 ohm), and the loss (gm + gmb + gds) R_s + gds R_d, with the reference device's operating point, comes to 1.31 % against the printed 1.30 %. tests/python/test_mos_bench.py checks that the deck holds every MOS array of designs/primitives with a reference device of the design's total width, and that 3 ohm in the source of a PMOS stand-in reads as a loss.

## Bench mirror

benches/mirror.sp measures every mirror of the library in one deck. mirror_small and mirror_large are NMOS cells with s and b at 0 V, and mirror_medium and mirror_minimum are PMOS cells with s and b on the 1.2 V supply. Each cell has its own reference current at 6.25 uA per um of reference gate width, the density of 50 uA in the 8 um reference of mirror_large, which flows into ref of an NMOS cell and is drawn out of ref of a PMOS cell. mirror_maximum is the exception. At that density its 166 um gates would need 2.65 V, so it runs at the current per square of mirror_large instead (3.125 uA times W/L), where both sit at a gm/Id near 12 per volt and its ref near 0.25 V. A unity voltage follower of its own holds each cell's out at the voltage of its ref, and sense sources in series with ref and out give the currents that the deck prints as `<cell>_iref_ua` and `<cell>_iout_ua`.

| Cell | Device | Ratio | Reference gate width (um) | Reference current (uA) |
|---|---|---|---|---|
| mirror_small | nmos | 1:1 | 4 | 25 |
| mirror_medium | pmos | 1:2 | 4 | 25 |
| mirror_large | nmos | 1:4 | 8 | 50 |
| mirror_minimum | pmos | 1:1 | 1.2 | 7.5 |
| mirror_maximum | nmos | 1:1 | 20.91 | 0.394 |

The post script benches/mirror_post.py reads each cell's ratio from the cell's own design file in designs/primitives and prints `<cell>_error_signed_pct`, 100 (I_out / (ratio I_ref) - 1), for every cell. The binding figure mirror.ratio_error_pct is the largest magnitude over the five cells, which the specification limits to 1 %, and post.log names the cell that set it. mirror.ratio_error_signed_pct is the signed error of mirror_large, the cell on which the mismatch row is read. Resistance in a reference device's source adds its drop to the gate voltage that both devices share and reads positive. Resistance in an output device's source reads negative.

A `signoff sim signoff/primitives.toml mirror` run on commit 1f25b3b, on the extracted netlists (parasitics "rc") of all four cells, printed these signed errors:

| Cell | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|
| mirror_small | +0.020171 | +0.017297 | +0.024016 |
| mirror_medium | +0.015804 | +0.014314 | +0.017947 |
| mirror_large | +0.012811 | +0.010928 | +0.015385 |
| mirror_minimum | +0.033105 | +0.030685 | +0.036659 |
| mirror.ratio_error_pct | 0.033105 | 0.030685 | 0.036659 |

mirror_minimum is the worst cell at every corner, and the row is met with 0.0367 % at ff_cold.

With mirror_maximum in the deck, the sign-off run of commit da1bc1d printed -0.180720 %, -0.068077 % and -0.377751 % for it at tt, ss_hot and ff_cold, which makes it the worst cell at every corner and the row 0.3778 % at ff_cold. Its error is the gate current of its two devices, about 0.36 nA each at tt, which the 0.394 uA reference current feeds. At ff and 85 C, a crossing outside the sign-off corners, that current makes mirror_maximum fail the 1 % row. tests/python/test_mirror_bench.py probes that current on the schematic netlist, where it gives -0.180919 % by hand against -0.180914 % printed. You can repeat the run with the same command, which leaves each corner's deck, cells.spice, run.log and post.log under build/signoff/primitives.sim.mirror/spec.

The test tests/python/test_mirror_extracted.py compares mirror_large's tt figure with a hand calculation. It pushes each finger's current through the extracted wiring alone, which raises the reference fingers' sources by 178.4 uV on average and the output fingers' by 168.3 uV, and lowers their drains by 158.4 uV and 180.3 uV. With the output device's operating point, the change of each device's current, -((gm + gmb + gds) dV_s - gds dV_d) / I_D, gives a ratio error of +0.01286 % against the printed +0.01281 %, and -0.0299 %, of the wrong sign, with source and drain exchanged.

The test tests/python/test_mirror_bench.py runs the deck on Babka's schematic netlists, where no cell prints more than 0.0001 %, and on stand-ins for one cell each. In a pytest run on commit 1f25b3b they printed:

| Stand-in | Printed (%) | Hand calculation (%) |
|---|---|---|
| 5 ohm in the output source of mirror_large | -1.3666 | -1.3724 |
| 20 ohm in the reference source of mirror_large | +1.3975 | +1.3915 |
| 60 ohm in the reference source of mirror_medium | +1.2592 | +1.2551 |
| ref and out swapped in mirror_large | -93.749997 | -93.75 |
| ref and out swapped in mirror_medium | -74.999975 | -75 |
| ref and out swapped in mirror_small | +0.000018 | 0 |
| ref and out swapped in mirror_minimum | +0.000014 | 0 |
| ref and out swapped in mirror_maximum | +0.181253 | 0 |

For the reference source, the shared gate rises by (gm + gmb + gds) I_ref R / (gm + gds) of the reference device, and the output current follows through gm + gds of the output device, whose drain follows ref. With ref and out swapped, the output device takes the reference current and the reference device copies a ratio-th of it, so the error is 100 (1 / ratio^2 - 1), far past the limit. A 1:1 mirror is the same circuit with its ports swapped, so the bench cannot see a swap in mirror_small, mirror_minimum or mirror_maximum, where only the gate current changes sides. Those three cases are kept as strict xfails, and such a swap is left to LVS.

The post's own cases are generated by tests/cases/mirror_bench/write_logs.py. They hold +1.01 %, +0.99 % and -1.01 % on mirror_large, -0.99 % on mirror_medium, and -1.01 % and -0.99 % on mirror_maximum. The worst pick is tested in both orders, with -0.8 % on mirror_small against +0.6 % on mirror_minimum and -0.6 % against +0.8 %. A missing run.log, an empty log, a current that is missing, repeated, garbled or infinite, a reference current that is not positive, an ngspice error, a missing design file, a broken TOML file, a design without a [mirror] table and a missing, zero or fractional ratio each make the post exit non-zero.

Over 30 mismatch samples at tt the standard deviation of mirror_large's signed error is 2.74 %, against 0.5 % in the stretch row, which therefore stays missed. The samples are not those of the single-cell deck of earlier commits, which gave 2.68 %. Sample 1 run again with mirror_large alone printed 188.15 uA at out, against 199.47 uA in the four-cell deck, so the draws depend on the other devices in the deck. The same run printed a spread of 4.89 % for mirror_small, 1.27 % for mirror_medium and 9.13 % for mirror_minimum, which no row gates. By a Pelgrom estimate, not a run, the 4 um^2 reference and 16 um^2 output of mirror_large have a threshold mismatch of a few millivolts against a gm/Id near 12 per volt, so meeting 0.5 % would take roughly thirty times the gate area.

## Bench pair

benches/pair.sp holds every pair cell of the library, each with its own tail and drain sources and all driven by one differential input, vid. The NMOS gates sit at 0.75 V plus and minus half of vid, both drains are held at 0.9 V, and each tail sinks 15 uA per um of gate width, the current density of pair_separate_large at 1.2 mA. The separate cells have sa and sb joined at the tail. pair_pmos is fed from the 1.2 V supply, with its body on the supply, its drains at 0 V and its input at 0.3 V plus and minus half of vid, so that its tail stays 0.22 V to 0.30 V below the supply and each device has 0.90 V to 0.98 V from source to drain in the run below. One sweep of vid from -50 mV to 50 mV in steps of 0.5 mV writes pair_sweep.txt, with the columns `<cell>_ia` and `<cell>_ib` for each cell in the order of the table below. The sweep is that wide because mismatch samples act on every cell in the deck, and the offset of pair_minimum spreads by more than 11 mV.

The post script benches/pair_post.py first reads run.log and fails on any ngspice error there, since ngspice can exit with status 0 after an error and leave no sweep or an old one. It then checks the header of the sweep against the expected cells, name by name and in order, and reads each cell's device from its design file. For each cell it finds the one input at which the two drain currents are equal, and it fails unless A's current rises and B's falls at every step (the other way round for PMOS), because the opposite sense means swapped gates or drains and would turn the sign around. A positive offset means that ga must stand above gb for equal currents. The post prints:

| Figure | Meaning |
|---|---|
| `<cell>_offset_uv` | signed offset of each cell |
| offset_uv | signed offset of pair_separate_large, the figure of the mismatch row, because the sign-off takes its mismatch figure from the largest cell |
| offset_abs_uv | largest magnitude over every cell, limited by the specification to 500 uV, with the worst cell named on stderr |

The `signoff sim` run on commit 2d8dff2 printed, on the extracted cells (parasitics "rc"):

| Cell | Device | Tail (uA) | tt (uV) | ss_hot (uV) | ff_cold (uV) | Sigma over 30 samples at tt (mV) |
|---|---|---|---|---|---|---|
| pair_joined_small | nmos | 240 | -0.0018 | -0.0019 | -0.0017 | 5.37 |
| pair_joined_medium | nmos | 960 | -0.0021 | -0.0022 | -0.0020 | 1.64 |
| pair_joined_large | nmos | 1200 | -0.0002 | -0.0003 | -0.0001 | 2.93 |
| pair_separate_small | nmos | 240 | 0.0165 | 0.0164 | 0.0165 | 5.30 |
| pair_separate_medium | nmos | 960 | 0.0494 | 0.0489 | 0.0498 | 2.00 |
| pair_separate_large | nmos | 1200 | 0.0261 | 0.0259 | 0.0263 | 2.98 |
| pair_minimum | nmos | 72 | 0.0123 | 0.0122 | 0.0123 | 11.6 |
| pair_pmos | pmos | 480 | 0.0045 | 0.0045 | 0.0046 | 2.19 |

The worst cell is pair_separate_medium at every corner, so offset_abs_uv is 0.0498 uV at ff_cold.

pair_maximum and pair_joined_maximum have 99 um gates, which at 15 uA per um would need their tails 0.86 V below ground. Their tails sink the current per square of pair_separate_large instead (1.95 uA times W/L), 3.59 uA and 3.28 uA, which puts the tails at 0.47 V to 0.48 V over the three corners. In the sign-off run of commit da1bc1d they printed 0.0024, 0.0020 and 0.0031 uV (pair_maximum) and 0.0012, 0.0008 and 0.0020 uV (pair_joined_maximum) at tt, ss_hot and ff_cold, and offset_abs_uv stayed that of pair_separate_medium. The figures are that small because the two rows cancel each other's wiring. A rerun of the tt deck of an earlier scratch run outside CI, whose figures differed from these by at most 0.0001 uV, with reltol = 1e-6, vntol = 1e-9 and steps of 0.1 mV, moved no figure by more than 0.001 uV. The bench lists every offset under as_printed, since signoff would otherwise take such figures for ones without their unit prefix. The unit is shown by the stand-in tests of tests/python/test_pair_bench.py. With 2 ohm in series with sa of pair_separate_large the offset is +1391.2 uV and with 2 ohm in series with sb it is -1391.2 uV, as I R (gm + gmb + gds) / gm predicts (1391.2 uV) from the device's operating point at 0.6 mA. With 2 ohm in the source of device A of pair_pmos it is -569.2 uV against -569.2 uV by hand, negative because a PMOS gate must fall to make up for its source drop.

Over 30 mismatch samples at tt the standard deviation of offset_uv is 2.98 mV, against 1 mV in the stretch row, which stays missed. The pair's size is set by the VGA's gain and bandwidth, not by this row. The single-cell deck before it gave 2.64 mV with the same seeds, but the seeds no longer fall on the same draws for pair_separate_large once every cell is in the deck (sample 1 gave +1771 uV alone and -1563 uV among the eight cells), and 30 samples give a standard deviation only to about 13 %.

The run of commit 2d8dff2 took 55 s on 2 cores: about 10 s to extract the eight cells and about 2 s for each of its 33 ngspice runs. A nodeset at each tail spares the gmin stepping at the operating point and at the start of the sweep, which cost over a third of every run.

## Bench resistors

benches/resistors.sp instantiates every resistor array of the library, resistors_small, resistors_medium, resistors_large, resistors_minimum and resistors_maximum, each with four sources of its own, and ties sub of every cell to 0 V. Every cell gets the same bias:

| Port | Voltage (V) |
|---|---|
| a1 | 0.4 |
| b1 | 0.2 |
| a2 | 0.3 |
| b2 | 0.1 |
| sub | 0 |

Each resistor sees 0.2 V, and any two ports differ by at least 0.1 V, so a leak between two ports or from a port to sub carries current into one head of a resistor that does not leave at the other. The deck prints each resistor's resistance from the current into a and from the current out of b, as CELL_r1_a_ohm, CELL_r1_b_ohm, CELL_r2_a_ohm and CELL_r2_b_ohm.

The post script benches/resistors_post.py reads the segments and the connection of each cell from its design file in designs/primitives. It works out the ratio error 100 ((R1 / R2) / nominal - 1), where the nominal ratio is n1 / n2 in series and n2 / n1 in parallel, for each of the four pairs of heads (R1 from a or b against R2 from a or b), and takes the one of largest magnitude as the cell's figure. All four pairs are used, not just a against a and b against b, so that equal leaks at the a heads of both resistors cannot cancel. In a clean run the two heads of every resistor agree to about 1e-12 of the resistance. The post prints CELL_error_signed_pct for each cell, resistors.ratio_error_signed_pct, the signed error of resistors_large (the cell that a mismatch row would sample), and resistors.ratio_error_pct, the largest magnitude over every cell, which the specification limits to 0.5 %. Its log names the worst cell and its worst pair of heads.

On the extracted arrays (parasitics "rc") a `signoff sim` run on commit 56680ae printed:

| Cell | R1 at tt (ohm) | R2 at tt (ohm) | Error at tt (%) | Error at ss_hot (%) | Error at ff_cold (%) |
|---|---|---|---|---|---|
| resistors_small | 4403.576 | 4403.575 | +0.000032 | +0.000032 | +0.000031 |
| resistors_medium | 8524.980 | 8524.977 | +0.000030 | +0.000031 | +0.000030 |
| resistors_large | 263.978 | 264.003 | -0.009690 | -0.008732 | -0.010837 |
| resistors_minimum | 424.393 | 424.393 | +0.000019 | +0.000020 | +0.000018 |

resistors_large is the worst cell at every corner, and resistors.ratio_error_pct is at most 0.010837 %, at ff_cold. In the sign-off run of commit da1bc1d, resistors_maximum printed R1 = 7583.998 ohm and R2 = 7584.049 ohm at tt (7583.686 ohm for the segment alone) and errors of -0.000671 %, -0.000600 % and -0.000757 % at tt, ss_hot and ff_cold, far inside the limit, as 0.05 ohm of wiring difference weighs little on 7.6 kohm.

The two resistors of a cell sit 0.1 V apart in common mode, which the rppd model's depletion term sees. In a sweep of one 2 um by 16 um segment at typ, outside CI, the resistance rose by 3.1 ppm per volt of common mode over sub, and by 2.9 ppm at 0.8 V across the segment against 0.1 V (the field term). Both resistors see the same 0.2 V, so the field term is the same in both. A one-off run of the deck with the two resistors' biases exchanged (a1 at 0.3 V, b1 at 0.1 V, a2 at 0.4 V, b2 at 0.2 V), on the extracted netlists of the same run and outside CI, printed -0.009752 %, -0.008795 % and -0.010899 % for resistors_large at tt, ss_hot and ff_cold, about 0.00006 % below the table, and for each of the other three cells the negative of its figure in the table to within 0.000005 %. The common-mode term is therefore at most about 0.00003 %, and the figures of the three series cells are almost entirely that term. The mean of the two runs for resistors_large, -0.009721 % at tt, is the figure that the bench's earlier form, which drove a1 and a2 at 0.1 V and sensed only b, printed in a `signoff sim` run on commit 378da60.

The tests in tests/python/test_resistors_bench.py run the deck on stand-ins with the kit's typical model. A netlist in Babka's form of resistors_large with one more 2 um by 16 um segment from a1 to sub prints -20.000 %, and one with that segment bridging a1 and a2 prints -11.765 %. Both agree with the head currents in units of one segment's conductance, 1.6 / (1.6 + 0.4) - 1 and (1.6 - 0.1) / (1.6 + 0.1) - 1, while the resistances from the b heads still agree to 1e-5. The same netlist without a dummy is compared with a hand calculation from the sheet and head resistance. One segment is 260 ohm/sq x 16 um / (2 um + 0.012 um) + 2 x 35e-6 ohm m / 2 um = 2102.6 ohm, because the kit's rppd subcircuit widens the segment by 6 nm and its r3_cmc card by another 6 nm, and eight in parallel give 262.824 ohm, against 262.825 ohm printed at every head. Stand-ins with resistors_small 2 % high and resistors_large 1 % low, and with resistors_small 1 % low and resistors_large 2 % high, check that the worst cell is named and that resistors.ratio_error_signed_pct stays that of resistors_large.

## Bench capacitors

benches/capacitors.sp instantiates every capacitor cell (capacitors_small, capacitors_medium, capacitors_large, capacitors_minimum and capacitors_maximum, which has no vss port) and holds every port at 0 V, the bottom plates through sense sources. It drives one top plate at a time with a 1 MHz AC source and reads the current into the same capacitor's bottom plate. Each capacitor k of a cell is printed once, as `<cell>_c<k>_ff` = Im(I) / (2 pi f), so capacitance to vss or to another capacitor does not count, as on the virtual ground of a switched-capacitor stage.

The post script benches/capacitors_post.py reads the units of each cell from its design file and compares every pair of capacitors i < j, 100 ((Ci / Cj) / (ni / nj) - 1). Every pair is taken rather than each capacitor against the first, so that capacitors 2 and 3 of capacitors_minimum are compared as well. A cell's signed error is that of its worst pair, the one of largest magnitude. The post prints `<cell>_error_signed_pct` for each cell, capacitors.ratio_error_signed_pct for capacitors_large, and capacitors.ratio_error_pct, the largest magnitude over every cell, which the specification limits to 0.5 %. Its log names each cell's worst pair and the worst cell. The post fails when the run's log shows that ngspice did not solve the operating point (a singular matrix, failed gmin or source stepping, or a transient op), because ngspice still prints capacitances after such a run.

A `signoff sim signoff/primitives.toml capacitors` run on commit f024c0e printed:

| Cell | Units | Capacitors at tt (fF) | Error at tt (%) | Error at ss_hot (%) | Error at ff_cold (%) |
|---|---|---|---|---|---|
| capacitors_small | 2, 2 | 50.138, 50.219 | -0.161054 | -0.146972 | -0.178115 |
| capacitors_medium | 4, 4 | 155.621, 155.851 | -0.147466 | -0.134491 | -0.163208 |
| capacitors_large | 8, 8 | 785.982, 785.982 | 0 | 0 | 0 |
| capacitors_minimum | 3, 6, 3 | 16.046, 32.092, 16.046 | 0.000006 | 0.000006 | 0.000007 |

The worst cell is capacitors_small at every corner, so ratio_error_pct is 0.161054 % at tt, 0.146972 % at ss_hot and 0.178115 % at ff_cold. In the small and medium cells, whose pattern 1221 gives only capacitor 2 a pair of neighbouring columns, C2 exceeds C1 by 0.081 fF and 0.230 fF at every corner. That is the difference in the extracted coupling between each capacitor's own top and bottom wiring (0.939 fF against 0.858 fF in capacitors_small, 2.651 fF against 2.421 fF in capacitors_medium). The coupling does not scale with the MIM, so the error grows where the MIM capacitance is lowest (ff_cold). In the sign-off run of commit da1bc1d, capacitors_maximum printed 8458.46 fF for both capacitors at tt (8449.50 fF of units) and an error of 0 at every corner. In capacitors_large C1 and C2 agree to twelve digits, because the layout maps one capacitor onto the other under a turn of 180 degrees, and the error prints as 0. Its extracted capacitors add 7.74 fF (1.0 %) of coupling between each capacitor's own top and bottom wiring to the 778.24 fF of the units.

tests/python/test_capacitors_bench.py runs the deck on stand-ins and the post on stand-in logs. A stand-in of capacitors_large with 808 fF against 800 fF, behind wiring resistance and stray capacitance, prints +1 %, and the mirror case -1 %. On Babka's own netlists with the kit's typical model, every capacitor of every cell matches the area and perimeter capacitance of its units, for example 8 x (1.5 fF/um^2 x 64 um^2 + 0.04 fF/um x 32 um) = 778.24 fF for each capacitor of capacitors_large. Three faults are planted in a netlist in Babka's form of capacitors_large:

| Fault | What the bench gives |
|---|---|
| unit XC1_8 dropped | capacitors_large_error_signed_pct = -12.5 % |
| top plate of XC1_8 floating | ngspice warns of a singular matrix and still prints C1 = 680.96 fF, and the post fails |
| plates of capacitor 1 swapped | C1 and C2 both 778.24 fF and an error of 0, because the kit's cap_cmim has the same capacitance from either plate |

The bench cannot see swapped plates, and only LVS can. The test of the swap stays in as a listed miss (strict xfail). In a one-off netgen run outside CI on the netlists of capacitors_large that `signoff sim` wrote for netgen, with capacitor 1's plates exchanged in the schematic, netgen reported that the top cell failed pin matching.

## Faults

| Fault | How it is planted | What fails |
|---|---|---|
| open_mirror_strap | tests/faults/open_mirror_strap.py deletes the one Metal3 shape of the built mirror_large.gds, the diode strap | lvs of mirror_large (5 nets in the layout, 4 in the schematic) |
| narrow_pair_spacing | tests/faults/narrow_pair_spacing.patch sets the pair's island spacing 10 nm below the kit rule Act.b | drc of pair_separate_small (Act.b, 8 places) |
| ring_gap | tests/faults/cut_ring_gap.py cuts a gap of one grid step (5 nm) through the diffusion and Metal1 of the left side of the built ring_sub_large.gds | `babka check-rings` on that GDS exits 1 and prints "rings open" |

signoff counts a DRC item that its clean run lacks only when that run has no errored item. Until the tiler's stage cells were built, they errored in the clean run and narrow_pair_spacing stood on signoff/pending. With every listed cell built, the sign-off run of this issue caught it by drc:pair_separate_small/Act.b. tests/python/test_fault_patches.py still applies the patch to a copy, builds pair_separate_small and measures the smallest Activ space of the GDS against Act.b.

## Repository layout

| Path | Contents |
|---|---|
| crates/babka | the Rust library and the babka program |
| designs/primitives | design files of the primitive cells |
| designs/blocks | block descriptions and size files of the tiler's blocks |
| python | the Python reference, which computes each cell's devices from its design file or block description apart from the Rust netlister, and the centroid check |
| tests | pytest tests, their cases, and the patches and scripts of the faults (tests/faults) |
| benches | ngspice testbenches (mos, mirror, pair, resistors, capacitors, stage) and their post scripts |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | the design review table |
| .ci/run | the CI script |
| build | everything `make` and signoff write (not in the repository) |

## CI step times

The CI run must end within 60 minutes on a 2-core machine. The times below come from .ci/run on a clean clone of commit 1054360, with an empty HOME and the run held to 2 cores with taskset. The Python packages were already installed on the machine, so pip only checked them. The budgets are those of the Babka architecture, where the sign-off budget covers the primitives' cells, benches, mismatch runs and faults.

| Step | Budget on 2 cores | Measured |
|---|---|---|
| Install and build (pip, cargo build of the program and its tests, make) | 6 min | 79 s |
| cargo test, pytest, the Python reference, the ring check and the centroid check | 3 min | 93 s |
| Sign-off of both configurations: 47 built cells (44 primitives and the three stages), 6 benches at 3 corners, 60 mismatch runs and 3 faults | 10 min | 462 s |
| Total | 45 min | 634 s |

CI compiles the test binaries in its build step, so the test step only runs them. The nine maximum corners added 309 s to the sign-off step against the run on commit e212643 (153 s). In that run the primitives' groups took drc 108 s, lvs 116 s, pex 244 s, spec 288 s and faults 172 s (the groups run partly side by side). Most of the cost is in the two 1 mm rings, whose GDS files hold 19 MB each: run one at a time in a scratch run outside CI, they took 33 s to 43 s for drc and 26 s to 37 s to extract. crates/babka/tests/views.rs builds every design once for all its checks, which keeps it near 16 s with these cells. tests/python/test_ring_enclosure.py starts its two runs of the kit's DRC deck side by side. The file took 42 s on 2 cores in a pytest run outside CI, against 69 s with the runs one after the other. This CI run did not time it apart.

## Python packages

Every package in requirements.txt (numpy, scipy, sympy, scikit-rf, spicelib, pytest and klayout) is served by PyPI, so no substitute is used. The klayout package reads and edits GDS files in the fault scripts and tests.
