# Babka

Babka is a layout compiler for analog primitives on IHP SG13G2, written in Rust. You describe a primitive in a small TOML design file, and Babka draws it from the kit's own rules, netlists it and writes the views that sign-off and the next designer need. Its first customer is a broadband linear-in-dB variable-gain amplifier (VGA). Six primitives are built so far: the shared-diffusion MOS array (NMOS and PMOS), the interdigitated current mirror, the common-centroid differential pair, the substrate and n-well guard rings with Babka's own ring-closure check, the rppd resistor array and the cap_cmim capacitor array. Every other part of the Babka architecture is listed as not built yet on signoff/pending.

## Set-up

With the tools below installed and PDK_ROOT set to the folder that holds the kit, two commands do the work:

```sh
make          # builds every view from source into build/primitives/
make check    # runs cargo test, pytest and the sign-off
```

`make` writes a GDS, an ngspice subcircuit and a LEF for each cell in designs/primitives. `make check` runs cargo test, pytest and the Python reference over every built netlist, then `signoff run` on each configuration (signoff/primitives.toml and signoff/vga.toml), and it fails when any of them fails. The CI script .ci/run installs the Python packages, builds everything and runs `make check` on a clean clone.

## Tools

| Tool | Use | Installed version |
|---|---|---|
| Rust with cargo | builds the babka program | 1.95 |
| Python 3.11 with the packages in requirements.txt | Python reference, bench post-processing, pytest | 3.11.7 |
| ngspice | benches | 45 |
| KLayout | DRC and the kit's LVS deck, through signoff | 0.30.8 |
| Magic | extraction, through signoff | 8.3.629 |
| Netgen | netlist comparison, through signoff | 1.5.321 |
| IHP SG13G2 kit | layers, rules and device models, read from $PDK_ROOT/ihp-sg13g2 | |
| signoff | the project's sign-off | |

Install the Python packages with `python3 -m pip install -r requirements.txt`. The kit name is ihp-sg13g2 (set PDK=ihp-sg13g2 for ngspice).

The `signoff` command is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed on signoff/pending, each row with its reason. Any other verdict, or a non-zero exit status, fails `make check`.

## Sign-off configurations

| Configuration | Holds |
|---|---|
| signoff/primitives.toml | every primitive cell at three sizes with parasitics "rc", the benches mos, mirror, pair, resistors and capacitors, and the faults open_mirror_strap, narrow_pair_spacing and ring_gap. The tiler's first block, which is not built yet, is listed under its future cell names, so that its checks stay open. |
| signoff/vga.toml | the VGA, which has no schematic or layout yet, its specification, and four rows of the project's own on the control window: the gain at 1 GHz must be at most -10 dB at vctl = 0.2 V and at least +10 dB at vctl = 1.0 V, at every corner and in every mismatch sample, so that the gain rises with vctl over the promised range. |

Each configuration includes its locked limits file (signoff/*.limits.toml, equal copies of the locked ones). Every row, cell and fault of the Babka architecture that is not built or not met stands on signoff/pending with its reason, and .ci/run prints that list.

## Command line

```sh
babka build DESIGN.toml --out DIR
```

This writes CELL.gds, CELL.spice and CELL.lef into DIR, where CELL is the design's cell name. The kit is read at run time from $PDK_ROOT: layer numbers from the kit's KLayout layer properties (sg13g2.lyp, because the stream layer map sg13g2.map lists only the metal stack) and rule values from the JSON of the KLayout DRC deck. A design file may name its kit with a top-level `kit` key. The default, and the only kit Babka knows, is ihp-sg13g2. A malformed design file gives an error that names the file and the key, exits with status 2 and leaves no half-written view in DIR. A parameter that breaks a kit rule is refused with the rule's name: a gate shorter than Gat.a1 or Gat.a2, a finger narrower than a contact with its Activ enclosure (Cnt.c), a strap narrower than M2.a, a length off the 5 nm grid, fingers so wide that their far end lies beyond the latch-up distance from the body tie (LU.a, LU.b), an rppd segment narrower than Rppd.a or shorter than Rppd.e, or a MIM unit below MIM.a or MIM.f or too small to hold a TopVia2 (TV2.c). A missing PDK_ROOT, a missing kit file or an unknown kit name also gives exit status 2.

## Ring-closure check

```sh
babka check-rings GDS --cell NAME
```

Extraction cannot see a gap in a guard ring, because a ring with a gap is still one net, so this command reads the GDS back and checks the geometry of every guard ring in the named cell. The cell is flattened through its SREF and AREF placements, and the check reads Activ, pSD, NWell, GatPoly, Metal1, Cont and the Metal1 labels, with layer numbers taken from the kit as for `build`. Substrate tap is Activ under pSD and outside NWell, and n-well tap is Activ inside NWell and outside pSD. Neither may lie under GatPoly. Every connected piece of tap that is not a single rectangle is taken as a ring, so the body tie of a MOS array is never mistaken for one, while a ring that has been cut open is still found and judged.

A ring is closed when all four of its parts are:

| Part | Closed when |
|---|---|
| Diffusion | the piece encloses an interior. A gap of one 5 nm grid step opens it, and so do two parts that touch only at a corner. |
| Metal1 | the Metal1 on the ring's diffusion forms a loop round that interior |
| Contacts | the contacts centred on the ring's Metal1 over its diffusion are counted, and no two neighbouring contacts, measured between centres along the middle of the band and including the gap that closes the loop, are further apart than twice the contact pitch the ring generator uses for the narrowest side of the band (0.680 um for a 0.3 um band) |
| Label | the Metal1 of the ring, together with the Metal1 joined to it, carries the port of its kind (vss for substrate, vdd for n-well) and no other label |

Contacts can be judged only on a ring that is a rectangle with one rectangular hole, so any other closed ring is reported open with the reason, as is a ring without contacts. The label stands in for LVS, which sign-off cannot run on a cell without devices. A substrate ring labelled vdd would short vdd to the substrate.

Each ring gives one line, in order of the lower left corner of its diffusion, and a summary follows:

```
ring 1 substrate vss at 0.210 0.210 7.290 9.290 um: diffusion closed, Metal1 closed, 88 contacts, widest gap 0.360 um of 0.680 um, label vss: closed
check-rings: ring_sub_small: 1 ring, all closed
```

The four numbers are the box of the ring's diffusion in um. Where the contacts cannot be judged, their place gives the reason (`contacts not judged: diffusion open`, `no contact` or `ring not rectangular`), and a wrong or missing label is shown beside the expected one (`label vdd (expected vss)`). When any ring is open, the summary reads `check-rings: CELL: 1 of 2 rings open`.

| Exit status | Meaning |
|---|---|
| 0 | every ring is closed |
| 1 | at least one ring is open, and only then does stdout hold the words "rings open" |
| 2 | an input error, reported on stderr as `babka: ...` (a missing, unreadable or garbled GDS, a cell the GDS does not hold, a cell without a guard ring, an element the check cannot read, or a kit that cannot be loaded) |

Anything on the layers the check reads that it cannot read exactly is refused rather than skipped: a path, a box, a polygon that is not Manhattan, a placement turned by other than a multiple of 90 degrees or at a magnification other than 1, and a database unit that is not a whole number of nanometres.

The cases of crates/babka/tests/ring_check.rs are in tests/cases/rings. Three of them are listed misses, which the test prints without failing. Labels are searched for only on Metal1 shapes that reach within 1 um of the ring's diffusion, so a label on the far end of a two-shape strap is not found (label_on_far_strap). A closed and well contacted ring with a stub of diffusion is not a rectangle, so it is reported open (ring_with_stub). Metal1 is judged only over the ring's diffusion, so a gap in the diffusion alone is reported as open Metal1 as well (diffusion_gap_metal_whole). The check does not look across the band: on a band with several rows of contacts a missing inner row goes unseen, because every row falls on the same positions along the loop.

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

In capacitors_large the pattern 12212112 and the mirrored exits make the layout map onto itself under a turn of 180 degrees with the two capacitors exchanged, so both see exactly the same wiring. Each capacitor also has one pair of its own columns side by side, whose plates couple across the gap into its own capacitance. The pattern 1221, where only capacitor 2 has neighbouring columns, gave a ratio error of 0.10 % at ff_cold in a one-off run of the capacitors bench, outside CI.

The dummy units have their own MIM and Vmim cuts. Their Metal5 and TopMetal1 are drawn as continuous bands round the core and tied together through TopVia1 cuts in the gaps between dummies, outside every MIM, so both plates of every dummy are on vss and LVS drops them. The pin vss lies on the left band's TopMetal1. A capacitor array has no substrate tie, and its extracted netlist names the substrate under it as a node of its own.

## Primitive cells

The cells in designs/primitives are built by `make` and signed off by `make check`. Their drc, lvs, pex and lef checks pass in `signoff run signoff/primitives.toml`, but for the lvs of the guard rings, which is explained below their table. The bench mos measures the largest NMOS array, the bench mirror measures mirror_large, the bench pair measures pair_separate_large, and the benches resistors and capacitors measure resistors_large and capacitors_large.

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

The last three are rule corners of the generator rather than sizes of the library. The two minimum cells hold every parameter at its kit rule, and the long cell has wide straps running beside the body tie, where the kit's wide-metal spacing (M1.e) applies.

| Mirror | Device | Finger width (um) | Length (um) | Ratio | Reference units | Units (reference A) | Dummies per end | Strap width (um) |
|---|---|---|---|---|---|---|---|---|
| mirror_small | nmos | 1.0 | 0.5 | 1:1 | 2 | BAAB | 1 | 0.5 |
| mirror_medium | pmos | 2.0 | 0.5 | 1:2 | 1 | BAB | 2 | 0.5 |
| mirror_large | nmos | 2.0 | 0.5 | 1:4 | 2 | BBABBBBABB | 2 | 1.0 |
| mirror_minimum | pmos | 0.3 | 0.13 | 1:1 | 2 | BAAB | 0 | 0.2 |

| Pair | Device | Finger width (um) | Length (um) | Unit fingers | Groups per row | Fingers per device | Dummies per end | Strap width (um) |
|---|---|---|---|---|---|---|---|---|
| pair_joined_small, pair_separate_small | nmos | 1.0 | 0.13 | 2 | 1 | 8 | 1 | 0.5 |
| pair_joined_medium, pair_separate_medium | nmos | 2.0 | 0.25 | 2 | 2 | 16 | 2 | 0.5 |
| pair_joined_large, pair_separate_large | nmos | 2.5 | 0.13 | 2 | 2 | 16 | 2 | 1.0 |
| pair_minimum (separate) | nmos | 0.3 | 0.13 | 2 | 1 | 8 | 0 | 0.2 |
| pair_pmos (joined) | pmos | 2.0 | 0.13 | 2 | 1 | 8 | 1 | 0.5 |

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

Each interior fits a cell of the library: nmos_array_small, pair_joined_small, nmos_array_large, pmos_array_minimum, pmos_array_medium and pmos_array_large in that order. The ring cells pass drc, pex and lef in signoff. Their lvs stays open on signoff/pending with a reason that starts with 'tool:', because signoff's analog LVS fails every schematic that holds no device and a guard ring holds none. The kit's KLayout LVS deck, run on ring_sub_small outside CI, extracted no circuit at all and reported that the netlists do not match. `babka check-rings`, run on every ring cell by `make check`, stands in: it proves each ring closed and finds its port label on the ring's Metal1.

| Resistor array | Segment (um) | Segments | Pattern | Connection | Dummies per end | Each resistor at tt (ohm) | Outline (um) |
|---|---|---|---|---|---|---|---|
| resistors_small | 0.5 x 4 | 2 and 2 | 1221 | series | 1 | 4343 | 7 x 10 |
| resistors_medium | 1 x 8 | 4 and 4 | 12211221 | series | 1 | 8501 | 15 x 16 |
| resistors_large | 2 x 16 | 8 and 8 | (1221) x 4 | parallel | 2 | 262.8 | 47.5 x 28 |
| resistors_minimum | 0.5 x 0.5 | 1 and 1 | 12 | series | 0 | 393.9 | 4 x 6.5 |

| Capacitor array | Unit (um) | Units | Pattern of columns | Dummy rings | Each capacitor at tt (fF) | Outline (um) |
|---|---|---|---|---|---|---|
| capacitors_small | 4 x 4 | 2 and 2 | 1221 | 1 | 49.3 | 35 x 31.5 |
| capacitors_medium | 5 x 5 | 4 and 4 | 1221 | 1 | 153.2 | 41 x 41.5 |
| capacitors_large | 8 x 8 | 8 and 8 | 12212112 | 1 | 778.2 | 98 x 53.5 |
| capacitors_minimum | 1.78 x 1.78 | 3, 6 and 3 | 2132 | 2 | 15.1, 30.2 and 15.1 | 31.5 x 46 |

The values at tt are those of the kit's models for the drawn devices alone, without wiring. resistors_minimum and capacitors_minimum are rule corners: the first holds every length at the rppd rules, the second has three capacitors of the smallest unit that holds a TopVia2 in two dummy rings. resistors_large is a matched pair near 260 ohm in parallel, where the wiring weighs most against the 0.5 % ratio limit (10 ohm of wiring difference on 1 kohm would break it). All eight cells pass drc, lvs, pex with parasitics "rc", and lef in signoff. Magic extracts the rppd and cap_cmim devices with their wire and via resistance (179 wiring resistors in resistors_large and 176 in capacitors_large in the sign-off run of this commit), and LVS drops the dummies, whose terminals all lie on sub or vss.

## Bench mos

benches/mos.sp drives both devices of nmos_array_large in parallel at Vgs = Vds = 0.8 V and compares the drain current with a single sg13_lv_nmos of the same total size (w = 64 um, l = 0.5 um, ng = 32) placed directly in the deck. It prints mos.idsat_loss_pct, the current lost to the array's wiring, which the specification limits to 3 %. On the extracted array (parasitics "rc") the sign-off run of this commit printed:

| Corner | Reference (mA) | Array (mA) | Loss (%) |
|---|---|---|---|
| tt | 5.370 | 5.300 | 1.30 |
| ss_hot | 3.774 | 3.739 | 0.93 |
| ff_cold | 7.862 | 7.717 | 1.85 |

The test tests/python/test_mos_extracted.py compares the tt loss with a hand calculation. It reduces the extracted wiring to an effective source resistance (0.556 ohm) and drain resistance (0.486 ohm), and the loss (gm + gmb + gds) R_s + gds R_d, with the reference device's operating point, comes to 1.31 % against the printed 1.30 %.

## Bench mirror

benches/mirror.sp forces 50 uA into ref of mirror_large and holds out at the voltage of ref through a unity voltage follower, with s and b at 0 V. The post script benches/mirror_post.py reads both currents and the ratio from the design file and prints mirror.ratio_error_signed_pct, 100 (I_out / (ratio I_ref) - 1), and its magnitude mirror.ratio_error_pct, which the specification limits to 1 %. The sign-off run of this commit printed:

| Corner | Ratio error (%) |
|---|---|
| tt | 0.0128 |
| ss_hot | 0.0109 |
| ff_cold | 0.0154 |

The test tests/python/test_mirror_extracted.py compares the tt figure with a hand calculation. It pushes each finger's current through the extracted wiring alone, which raises the reference fingers' sources by 178.4 uV on average and the output fingers' by 168.3 uV, and lowers their drains by 158.4 uV and 180.3 uV. With the output device's operating point, the change of each device's current, -((gm + gmb + gds) dV_s - gds dV_d) / I_D, gives a ratio error of +0.01286 % against the printed +0.01281 %, and -0.0299 %, of the wrong sign, with source and drain exchanged.

Over 30 mismatch samples at tt the standard deviation of the signed error is 2.68 %, against 0.5 % in the stretch row, which therefore stays missed. By a Pelgrom estimate, not a run, the 4 um^2 reference and 16 um^2 output have a threshold mismatch of a few millivolts against a gm/Id near 12 per volt, so meeting 0.5 % would take roughly thirty times the gate area.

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

The worst cell is pair_separate_medium at every corner, so offset_abs_uv is 0.0498 uV at ff_cold. The figures are that small because the two rows cancel each other's wiring. A rerun of the tt deck of this run outside CI, with reltol = 1e-6, vntol = 1e-9 and steps of 0.1 mV, moved no figure by more than 0.001 uV. The bench lists every offset under as_printed, since signoff would otherwise take such figures for ones without their unit prefix. The unit is shown by the stand-in tests of tests/python/test_pair_bench.py. With 2 ohm in series with sa of pair_separate_large the offset is +1391.2 uV and with 2 ohm in series with sb it is -1391.2 uV, as I R (gm + gmb + gds) / gm predicts (1391.2 uV) from the device's operating point at 0.6 mA. With 2 ohm in the source of device A of pair_pmos it is -569.2 uV against -569.2 uV by hand, negative because a PMOS gate must fall to make up for its source drop.

Over 30 mismatch samples at tt the standard deviation of offset_uv is 2.98 mV, against 1 mV in the stretch row, which stays missed. The pair's size is set by the VGA's gain and bandwidth, not by this row. The single-cell deck before it gave 2.64 mV with the same seeds, but the seeds no longer fall on the same draws for pair_separate_large once every cell is in the deck (sample 1 gave +1771 uV alone and -1563 uV among the eight cells), and 30 samples give a standard deviation only to about 13 %.

The run of commit 2d8dff2 took 55 s on 2 cores: about 10 s to extract the eight cells and about 2 s for each of its 33 ngspice runs. A nodeset at each tail spares the gmin stepping at the operating point and at the start of the sweep, which cost over a third of every run.

## Bench resistors

benches/resistors.sp puts 0.1 V across each resistor of resistors_large, with b held at 0 V through a sense source and sub at 0 V, and prints the resistance of each, r1_ohm and r2_ohm, from the current at b, so that a leak from a to sub does not count. The post script benches/resistors_post.py reads the segments and the connection from the design file and prints resistors.ratio_error_signed_pct, 100 ((R1 / R2) / nominal - 1), where the nominal ratio is n1 / n2 in series and n2 / n1 in parallel, and its magnitude resistors.ratio_error_pct, which the specification limits to 0.5 %. On the extracted array (parasitics "rc") the sign-off run of this commit printed:

| Corner | R1 (ohm) | R2 (ohm) | Ratio error (%) |
|---|---|---|---|
| tt | 263.978 | 264.003 | 0.0097 |
| ss_hot | 292.798 | 292.824 | 0.0088 |
| ff_cold | 236.144 | 236.169 | 0.0109 |

The wiring adds about 1.15 ohm to each resistor at tt, and the two resistors differ by 0.026 ohm at every corner, which is why the error does not scale with the sheet resistance. The test tests/python/test_resistors_bench.py runs the deck on a netlist written to Babka's form of resistors_large with the kit's typical model and compares it with a hand calculation from the sheet and head resistance. One segment is 260 ohm/sq x 16 um / (2 um + 0.012 um) + 2 x 35e-6 ohm m / 2 um = 2102.6 ohm, because the kit's rppd subcircuit widens the segment by 6 nm and its r3_cmc card by another 6 nm, and eight in parallel give 262.824 ohm, against 262.824 ohm printed.

## Bench capacitors

benches/capacitors.sp holds every port of capacitors_large at 0 V, drives top1 alone with a 1 MHz AC source and then top2 alone, and reads the current into the matching bottom plate through a sense source. It prints c1_ff and c2_ff as Im(I) / (2 pi f), the capacitance from each capacitor's top plate to its own bottom plate, so capacitance to vss or to the other capacitor does not count, as on the virtual ground of a switched-capacitor stage. The post script benches/capacitors_post.py prints capacitors.ratio_error_signed_pct, 100 ((C1 / C2) / (units1 / units2) - 1), and its magnitude capacitors.ratio_error_pct, which the specification limits to 0.5 %. The sign-off run of this commit printed:

| Corner | C1 (fF) | C2 (fF) | Ratio error (%) |
|---|---|---|---|
| tt | 785.98 | 785.98 | 0 |
| ss_hot | 862.97 | 862.97 | 0 |
| ff_cold | 709.02 | 709.02 | 0 |

C1 and C2 agree to twelve digits in the runs' logs, because the layout maps one capacitor onto the other under a turn of 180 degrees, so the error prints as 0. The stand-in tests of tests/python/test_capacitors_bench.py show that the bench does see a difference: 808 fF against 800 fF prints +1 %, and the mirror case -1 %. The test also compares the deck on a netlist written to Babka's form of capacitors_large, with the kit's typical model, with the area and perimeter capacitance of the units: 8 x (1.5 fF/um^2 x 64 um^2 + 0.04 fF/um x 32 um) = 778.24 fF, against 778.24 fF printed. The extracted capacitors add 7.74 fF (1.0 %) of coupling between each capacitor's own top and bottom wiring.

## Faults

| Fault | How it is planted | What fails |
|---|---|---|
| open_mirror_strap | tests/faults/open_mirror_strap.py deletes the one Metal3 shape of the built mirror_large.gds, the diode strap | lvs of mirror_large (5 nets in the layout, 4 in the schematic) |
| narrow_pair_spacing | tests/faults/narrow_pair_spacing.patch sets the pair's island spacing 10 nm below the kit rule Act.b | drc reports Act.b on all six pair cells, but signoff does not count it yet (see below) |
| ring_gap | tests/faults/cut_ring_gap.py cuts a gap of one grid step (5 nm) through the diffusion and Metal1 of the left side of the built ring_sub_large.gds | `babka check-rings` on that GDS exits 1 and prints "rings open" |

signoff counts a DRC item that its clean run lacks only when that run has no errored item. The stage cells of the tiler, which are not built yet, error in the clean run, so the Act.b failures of the patched pair cells, which are new items, go uncounted. The fault therefore stands on signoff/pending with a reason that starts with 'tool:', and tests/python/test_fault_patches.py stands in. It applies the patch to a copy, builds pair_separate_small and measures the smallest Activ space of the GDS against Act.b. Once the stage cells are built the clean run has no errored item, and the pending row must go.

## Repository layout

| Path | Contents |
|---|---|
| crates/babka | the Rust library and the babka program |
| designs/primitives | design files of the primitive cells |
| python | the Python reference, which computes each cell's devices from its design file apart from the Rust netlister |
| tests | pytest tests, their cases, and the patches and scripts of the faults (tests/faults) |
| benches | ngspice testbenches (mos, mirror, pair, resistors, capacitors) and their post scripts |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | the design review table |
| .ci/run | the CI script |
| build | everything `make` and signoff write (not in the repository) |

## CI step times

The CI run must end within 60 minutes on a 2-core machine. The times below come from .ci/run on a clean clone of commit 371a453, with an empty HOME and the run held to 2 cores with taskset. The Python packages were already installed on the machine, so pip only checked them. The budgets are those of the Babka architecture, where the sign-off budget covers the primitives' cells, benches, mismatch runs and faults.

| Step | Budget on 2 cores | Measured |
|---|---|---|
| Install and build (pip, cargo build, make) | 6 min | 76 s |
| cargo test, pytest, the Python reference and the ring check | 3 min | 95 s |
| Sign-off of both configurations: 35 built cells, 5 benches at 3 corners, 60 mismatch runs and 3 faults | 10 min | 92 s |
| Total | 45 min | 263 s |

In the earlier run on commit 9b59b69, the kit's DRC runs of tests/python/test_ring_enclosure.py took about 40 s of the test step. This run did not time them apart.

## Python packages

Every package in requirements.txt (numpy, scipy, sympy, scikit-rf, spicelib, pytest and klayout) is served by PyPI, so no substitute is used. The klayout package reads and edits GDS files in the fault scripts and tests.
