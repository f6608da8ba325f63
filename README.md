# Babka

Babka is a layout compiler for analog primitives on IHP SG13G2, written in Rust. You describe a primitive in a small TOML design file, and Babka draws it from the kit's own rules, netlists it and writes the views that sign-off and the next designer need. Its first customer is a broadband linear-in-dB variable-gain amplifier (VGA). The shared-diffusion MOS array (NMOS and PMOS) is the first primitive built, and every other part of the Babka architecture is listed as not built yet on signoff/pending.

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
| signoff/primitives.toml | every primitive cell at three sizes with parasitics "rc", and the bench mos. The cells not built yet (mirror, pair, resistor and capacitor arrays, guard rings) are listed under their future names, so that their checks stay open. |
| signoff/vga.toml | the VGA, which has no schematic or layout yet, its specification, and four rows of the project's own on the control window: the gain at 1 GHz must be at most -10 dB at vctl = 0.2 V and at least +10 dB at vctl = 1.0 V, at every corner and in every mismatch sample, so that the gain rises with vctl over the promised range. |

Each configuration includes its locked limits file (signoff/*.limits.toml, equal copies of the locked ones). Every row, cell and fault of the Babka architecture that is not built or not met stands on signoff/pending with its reason, and .ci/run prints that list.

## Command line

```sh
babka build DESIGN.toml --out DIR
```

This writes CELL.gds, CELL.spice and CELL.lef into DIR, where CELL is the design's cell name. The kit is read at run time from $PDK_ROOT: layer numbers from the kit's KLayout layer properties (sg13g2.lyp, because the stream layer map sg13g2.map lists only the metal stack) and rule values from the JSON of the KLayout DRC deck. A design file may name its kit with a top-level `kit` key. The default, and the only kit Babka knows, is ihp-sg13g2. A malformed design file gives an error that names the file and the key, exits with status 2 and leaves no half-written view in DIR. A parameter that breaks a kit rule is refused with the rule's name: a gate shorter than Gat.a1 or Gat.a2, a finger narrower than a contact with its Activ enclosure (Cnt.c), a strap narrower than M2.a, a length off the 5 nm grid, or fingers so wide that their far end lies beyond the latch-up distance from the body tie (LU.a, LU.b). A missing PDK_ROOT, a missing kit file or an unknown kit name also gives exit status 2.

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

## Primitive cells

The cells in designs/primitives are built by `make` and signed off by `make check`. Their drc, lvs, pex and lef checks pass in `signoff run signoff/primitives.toml`, and the bench mos measures the largest NMOS array.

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

## Bench mos

benches/mos.sp drives both devices of nmos_array_large in parallel at Vgs = Vds = 0.8 V and compares the drain current with a single sg13_lv_nmos of the same total size (w = 64 um, l = 0.5 um, ng = 32) placed directly in the deck. It prints mos.idsat_loss_pct, the current lost to the array's wiring, which the specification limits to 3 %. On the extracted array (parasitics "rc") the sign-off run of this commit printed:

| Corner | Reference (mA) | Array (mA) | Loss (%) |
|---|---|---|---|
| tt | 5.370 | 5.300 | 1.30 |
| ss_hot | 3.774 | 3.739 | 0.93 |
| ff_cold | 7.862 | 7.717 | 1.85 |

The test tests/python/test_mos_extracted.py compares the tt loss with a hand calculation. It reduces the extracted wiring to an effective source resistance (0.556 ohm) and drain resistance (0.486 ohm), and the loss (gm + gmb + gds) R_s + gds R_d, with the reference device's operating point, comes to 1.31 % against the printed 1.30 %.

## Repository layout

| Path | Contents |
|---|---|
| crates/babka | the Rust library and the babka program |
| designs/primitives | design files of the primitive cells |
| python | the Python reference, which computes each cell's devices from its design file apart from the Rust netlister |
| tests | pytest tests and their cases |
| benches | ngspice testbenches (mos) |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | the design review table |
| .ci/run | the CI script |
| build | everything `make` and signoff write (not in the repository) |

## CI step times

The CI run must end within 60 minutes on a 2-core machine. The times below come from .ci/run on a clean clone of commit 9c3f018, with an empty HOME and the run held to 2 cores with taskset. The budgets are those of the Babka architecture.

| Step | Budget on 2 cores | Measured |
|---|---|---|
| Install and build (pip, cargo build, make) | 6 min | 68 s |
| cargo test and pytest (with the Python reference) | 3 min | 19 s |
| Sign-off of both configurations | 10 min | 17 s |
| Total | 45 min | 104 s |

## Python packages

Every package in requirements.txt (numpy, scipy, sympy, scikit-rf, spicelib and pytest) is served by PyPI, so no substitute is used.
