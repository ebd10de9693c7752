# latwick

latwick is a Python library of SKY130 layout primitives, drawn with klayout.db, and the
timing block of an always-on wake-up receiver built from them. The block, `bandgap_vco`, is a
bandgap reference whose output VREF drives a current-starved ring VCO. Its plan is the project's
architecture document, and its specification is the pair of locked limits files in `signoff/`.

This release holds the two cells at the centre of the bandgap, the 1:8 PNP array and the
res_xhigh_po resistor array, each at two sizes and signed off in DRC, LVS and extraction. The
block itself, its other primitives and its hand-over views are not built yet. `signoff/pending`
lists every part that is still open.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout and Magic full rules), LVS, extraction and the specification benches |
| Python 3.11 with `klayout` and `pytest` | the generators, the layout check and the tests |
| ngspice, Magic, Netgen, KLayout | run by `signoff`, and ngspice by the hand check |
| the sky130A kit under `$PDK_ROOT` | layers, rules and device models |

`signoff` is a tool that the project needs and does not ship. Its last line is its verdict, and
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, so the work is not finished.

Every package that the project imports is served by PyPI. No stand-in is used.

## Commands

You run both commands from the project's root. Each first installs the package and its test
tools with pip, once.

| Command | What it does |
|---|---|
| `make` | draws every catalogued cell into `build/gds/` and runs `signoff run signoff/primitives.toml` |
| `make test` | builds the same layouts, runs the tests, runs the sign-off and the PNP hand check |

`make cells` types out the schematics in `cells/` again from the catalogue. A test fails when the
committed schematics differ from a fresh write. `.ci/run` installs what it needs, runs
`make test` and prints `signoff/pending`.

## Primitive cells

Each cell is drawn and netlisted from the same entry of `latwick/catalog.py`.

| Cell | Primitive | Size | Ports |
|---|---|---|---|
| `pnp_array_w0p68` | `pnp_array` | 3x3 pnp_05v5 W0p68L0p68 units | EC, EO, B, VSS |
| `pnp_array_w3p40` | `pnp_array` | 3x3 pnp_05v5 W3p40L3p40 units | EC, EO, B, VSS |
| `resistor_array_w1p41` | `resistor_array` | 25 res_xhigh_po_1p41 units of 18.4 um, groups R1 (4) and R2 (21), one dummy at each end | R1_A, R1_B, R2_A, R2_B, VSS |
| `resistor_array_w0p69` | `resistor_array` | 16 res_xhigh_po_0p69 units of 8 um, groups RA (8) and RB (8), one dummy at each end | RA_A, RA_B, RB_A, RB_B, VSS |

| Port | Meaning |
|---|---|
| EC | emitter of the centre unit |
| EO | emitters of the eight outer units in parallel |
| B | bases of all nine units |
| `<group>_A`, `<group>_B` | ends of one series group of resistor units |
| VSS | collectors, substrate, p-tap guard ring and dummy units |

The PNP array places the single unit at the centre, so the centroids of the two emitter groups
coincide. The R1 and R2 groups are the bandgap's, with R2/R1 = 21/4, so K = 2 R2/R1 = 10.5.

## Benches

| Bench | Figure | What it measures |
|---|---|---|
| `benches/pnp_array.sp` | `area_ratio` | the eight outer units share 1 uA, the centre unit runs at 1/8 of that, and the ratio follows from the VEB difference and the centre unit's own ideality |
| `benches/pnp_array.sp` | `dveb_mv_w0p68`, `dveb_mv_w3p40` | VEB of the centre unit against the outer eight at the same 1 uA |
| `benches/resistor_array.sp` | `ratio_error_pct` | each group at 1 uA, the group ratio against the drawn ratio |

## Checks beside sign-off

| Command | What it checks |
|---|---|
| `python3 -m latwick.checks.centroid FILE.gds [TOP]` | that every matched group of PNP or resistor units shares its partner's centroid within one grid step |
| `python3 -m latwick.characterisation.pnp_check LOG` | that the bench's `area_ratio` lies within 5 % of 8 and its dVEB within 2 % of n kT/q ln 8, with n from a second simulation of one kit unit |

Each prints one line per group or figure and ends in PASS or FAIL. A missing or unreadable input
ends in ERROR with exit status 2.

## Results

The figures below come from one `make test` run on the work tree of this release, with
`signoff` 1.6c. Its verdict was `SIGNOFF OPEN`, with DRC, LVS, extraction and the planted fault
passing on all four cells and only the mirror row open. The per-corner values are read from
`build/signoff/primitives/spec/<bench>/<corner>/run.log` of that run, and `make test` writes them
again each time it runs.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| `area_ratio`, W0p68 array | 8.000 | 8.000 | 8.000 | pnp_area_ratio, 7.6 to 8.4 |
| `area_ratio`, W3p40 array | 8.000 | 8.000 | 8.000 | pnp_area_ratio, 7.6 to 8.4 |
| dVEB, W0p68 array | 56.70 mV | 56.73 mV | 56.67 mV | printed only |
| dVEB, W3p40 array | 54.42 mV | 54.45 mV | 54.40 mV | printed only |
| `ratio_error_pct`, R1 and R2 | 0.012 % | 0.014 % | 0.010 % | resistor_ratio, at most 1 % |
| `ratio_error_pct`, RA and RB | below 1e-10 % | below 1e-10 % | below 1e-10 % | resistor_ratio, at most 1 % |
| R1 | 108.9 kOhm | 125.2 kOhm | 92.6 kOhm | printed only |

The area ratio is exactly 8 in every run because the extracted netlists hold nine identical kit
devices and no wiring resistance. It therefore proves the device count and wiring of the two
emitter groups, not the layout's own matching. The PNP hand check of the same run found the
W0p68 dVEB within 0.02 % of n kT/q ln 8 for n = 1.0543 from a lone kit unit, and the W3p40
dVEB within 0.01 % for n = 1.0119.

| Cell | Area | Wiring capacitance |
|---|---|---|
| `pnp_array_w0p68` | 191.74 um2 | 19.81 fF |
| `pnp_array_w3p40` | 484.52 um2 | 40.92 fF |
| `resistor_array_w1p41` | 1278.1 um2 | 47.29 fF |
| `resistor_array_w0p69` | 325.95 um2 | 27.11 fF |

The planted fault `resistor_array_spacing` cuts the unit gap to 0.19 um, below the kit's poly
spacing of 0.21 um, and sign-off's DRC caught it in the same run. The centroid check passed on
all four built layouts.

## Open items

`signoff/pending` is the one list of what is not met. A row is removed once its item passes, and
no release is cut while a row stands.
