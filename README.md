# latwick

latwick is a Python library of SKY130 layout primitives, drawn with klayout.db, and the
timing block of an always-on wake-up receiver built from them. The block, `bandgap_vco`, is a
bandgap reference whose output VREF drives a current-starved ring VCO. Its plan is the project's
architecture document, and its specification is the pair of locked limits files in `signoff/`,
with two more for the receiver front end and the trimmed VREF option of the later phase.

This release holds two parts. The six primitives, the 1:8 PNP array, the res_xhigh_po resistor
array, the interdigitated mirror, the common-centroid NMOS pair and the p-tap and n-well guard
rings, are each drawn at two sizes and signed off in DRC and extraction, and in LVS where the cell
holds a device. The block is sized, its schematic is typed out, and the bandgap, the ring VCO and
the whole block are laid out and pass DRC, LVS and extraction with wire resistance. Sign-off judges
every row of the block that has a bench on the extracted block, the block beside the counting
wake-up timer on a shared rail among them, and a Verilog-A model is held to the extracted block. An
xschem symbol, a LEF abstract and a datasheet hand the block over. The later phase is not built yet,
so the block is not signed off.
`signoff/pending` lists every part that is still open.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout and Magic full rules), LVS, extraction and the specification benches |
| Python 3.11 with `klayout` and `pytest` | the generators, the layout check and the tests |
| ngspice, Magic, Netgen, KLayout | run by `signoff`, and ngspice by the sizing, the hand checks and the tests |
| Icarus Verilog and Verilator | the wake-up timer's testbenches and its lint |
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
| `make` | draws every catalogued cell into `build/gds/`, sizes the block into `build/design/sizes.json`, and runs `signoff run signoff/primitives.toml` and `signoff run signoff/bandgap_vco.toml` |
| `make test` | builds the same, runs the tests and the layout check, both sign-offs, the PNP and mirror hand checks, the VREF spread from its parts and the block's second measures |

`make parts` holds the bandgap alone and the ring alone to the project's stretch rows, which gate
nothing and run outside CI. `make crossings` runs each block's shortest bench and the primitives'
benches where process, passives, temperature and supply cross, the loop's step and a supply dip,
also outside CI, as the guide "Corner crossings, loop stability and a supply dip" under `doc/`
describes. The guide "CI run time and budget" under `doc/` gives the run time of
`.ci/run` on two and on eight cores, the share of it that each bench takes and the budget for the
benches still to come. `make scatter` runs the current bench's transient on to 250 us at each of
its points, outside CI, so that you can see how far a figure moves from one window of whole periods
to the next.

`make cells` types out the schematics in `cells/` again, the primitives from the catalogue and
the block from `cells/bandgap_vco.sizes.json`. `make sizes` first copies a fresh sizing into that
file. Tests fail when the committed sizes differ from a fresh sizing or the committed schematics
from a fresh write. `.ci/run` installs what it needs, runs `make test` and prints
`signoff/pending`. `make test` lists each known miss as an expected failure.

## Primitive cells

Each cell is drawn and netlisted from the same entry of `latwick/catalog.py`.

| Cell | Primitive | Size | Ports |
|---|---|---|---|
| `pnp_array_w0p68` | `pnp_array` | 3x3 pnp_05v5 W0p68L0p68 units | EC, EO, B, VSS |
| `pnp_array_w3p40` | `pnp_array` | 3x3 pnp_05v5 W3p40L3p40 units | EC, EO, B, VSS |
| `resistor_array_w1p41` | `resistor_array` | 25 res_xhigh_po_1p41 units of 18.4 um, groups R1 (4) and R2 (21), one dummy at each end | R1_A, R1_B, R2_A, R2_B, VSS |
| `resistor_array_w0p69` | `resistor_array` | 16 res_xhigh_po_0p69 units of 8 um, groups RA (8) and RB (8), one dummy at each end | RA_A, RA_B, RB_A, RB_B, VSS |
| `mirror_pfet_l16` | `mirror` | the bandgap's mirror as sized, pfet_01v8 units of 4/16 at 1:1:2, each unit two 2/16 fingers, one dummy at each end | G, D1, D2, D3, VDD |
| `mirror_nfet_l2` | `mirror` | the amplifier's tail bias mirror as sized, nfet_01v8 units of 10/2 at 1:1, each unit two 5/2 fingers, one dummy at each end | G, D1, D2, VSS |
| `pair_w10_l3` | `pair` | the bandgap's input pair as sized, four nfet_01v8 fingers of 10/3 a side, ABBA over BAAB, one dummy at each row end | DA, DB, GA, GB, S, VSS |
| `pair_w4_l1` | `pair` | a small comparator pair, two nfet_01v8 fingers of 4/1 a side, ABBA in one row, one dummy at each end | DA, DB, GA, GB, S, VSS |
| `ptap_guard_ring_10x10`, `ptap_guard_ring_40x20` | `ptap_guard_ring` | a p-tap ring around an opening of 10 x 10 or 40 x 20 um | VSS |
| `nwell_guard_ring_10x10`, `nwell_guard_ring_40x20` | `nwell_guard_ring` | an n-tap ring in an n-well around an opening of 10 x 10 or 40 x 20 um | VDD |
| `resistor_array_bandgap` | `resistor_array` | the bandgap's R1, R2 and R3, 2, 10 and 48 res_xhigh_po_1p41 units of 36.8 um in one row, one dummy at each end | R1_A, R1_B, R2_A, R2_B, R3_A, R3_B, VSS |
| `pnp_array_bandgap` | `pnp_array` | B1 and B2 as a 3x3 array of W3p40L3p40 units, with B3 as one unit above it in a ring of its own, every base on VSS | EC, EO, E3, VSS |
| `mirror_pfet_bandgap` | `mirror` | the bandgap's M1, M2, M3 and M4, pfet_01v8 units of 4/16 at 1:1:2:2, each unit two 2/16 fingers, in two rows with one dummy at each row end | G, D1, D2, D3, D4, VDD |
| `mirror_pfet_load` | `mirror` | the amplifier's load M12 and M13, pfet_01v8 units of 4/16 at 1:1, each unit two 2/16 fingers, one dummy at each end | G, D1, D2, VDD |

The four cells named for the bandgap take their sizes from `cells/bandgap_vco.sizes.json`, so a new
sizing draws them again. The bandgap's input pair and its tail are `pair_w10_l3` and
`mirror_nfet_l2` as they stand.

| Port | Meaning |
|---|---|
| EC | emitter of the centre unit |
| EO | emitters of the eight outer units in parallel |
| E3 | emitter of the unit beside the array |
| B | bases of all nine units, where they are not on VSS |
| `<group>_A`, `<group>_B` | ends of one series group of resistor units |
| VSS | collectors, substrate, p-tap guard ring and dummy units |
| G | shared gate line of a mirror |
| D1, D2, D3, D4 | mirror outputs, D1 being the reference |
| VDD | sources and body of the PMOS mirror, its n-well and n-tap ring |
| DA, DB, GA, GB | drain and gate of each side of a pair |
| S | shared source of a pair |

The PNP array places the single unit at the centre, so the centroids of the two emitter groups
coincide. The R1 and R2 groups follow the first-cut ratio of the architecture, R2/R1 = 21/4.

A mirror splits each unit into fingers of equal width, so that three outputs of 1, 1 and 2 units
can share one centroid in one row, and each finger is its own instance in the schematic. A mirror
or pair row runs its sources and drains down to met2 buses below the row and its gates up to
buses above it, and the buses of one net in two rows meet on a met3 strap. Each dummy has its
gate tied to its source on li and every terminal on the rail.

A mirror in two rows holds half of every output in each row, the upper row being the lower one
read backwards, so every output's centroid falls on the middle of the pair of rows. A resistor
array in two rows lays each row out as a row of its own, and each group's series chain crosses
between the rows in the channel between them. A PNP array with a unit beside it draws the 3x3
array as a matched set of its own below the top cell, so that the unit beside it is never compared
with the array.

## Benches

| Bench | Figure | What it measures |
|---|---|---|
| `benches/pnp_array.sp` | `area_ratio` | the centre unit against the eight outer units at the same emitter density, through the centre unit's own ideality |
| `benches/pnp_array.sp` | `dveb_mv_w0p68`, `dveb_mv_w3p40` | VEB of the centre unit against the outer eight at the same 1 uA |
| `benches/resistor_array.sp` | `ratio_error_pct` | each group ratio against the drawn ratio, on a netlist extracted with the wire resistance of the series links (`parasitics = "rc"`) |
| `benches/mirror.sp` | `ratio_error_pct` | each output against its drawn ratio, at the drain voltage of D1 |
| `benches/pair.sp` | `offset_w10_l3_mv`, `offset_w4_l1_mv` | GB - GA where both drains carry the same current |

The PNP bench runs two copies of each array, with the eight outer units sharing 1 uA in both. The
first copy runs the centre unit at 1/8 of that, the density of an outer unit, and the second at
1 uA, as the bandgap runs B1 against B2. The centre unit's VEB at the two currents gives its
ideality, the first copy gives the area ratio, and the second gives dVEB.

The resistor bench drives every group with the same 1 uA into a low end at 0.2 V, so that each unit
drops the same voltage and the ratio reads the units' match rather than the voltage coefficient.
The mirror bench diode-connects D1 at the bandgap's branch current of 0.5 uA and holds every other
drain at the voltage of D1 through a unit-gain copy, so that each output reads the units' match at
equal drain voltage. The pair bench holds both drains at 1.0 V and GA at the common mode of 0.66 V,
and a high-gain loop moves GB until both drains carry the same current.

The mirror and resistor benches also print each output's signed deviation, and the project's own
stretch rows in `signoff/primitives.toml` take its sigma over 40 fixed-seed mismatch samples at tt,
ss and ff, with the pair offsets beside them.

## Checks beside sign-off

| Command | What it checks |
|---|---|
| `python3 -m latwick.checks.layout FILE.gds [TOP] [--rings LIST]` | the ring part and the centroid part together, holding the marked rings against the cell's ring list where one is given; `make layout-check` runs it on every catalogued cell and block cell with the list beside its schematic |
| `python3 -m latwick.checks.centroid FILE.gds [TOP]` | that within each matched set every group of PNP units, resistor units, nfet or pfet fingers has exactly the centroid of every other group of its kind |
| `python3 -m latwick.characterisation.mirror_check LOG` | that each `ratio_error_pct` of the mirror bench lies within 0.1 points, a tenth of the row's limit, and each output current within 0.1 % of the same bench on the flat schematics, kit devices with no wiring |
| `python3 -m latwick.characterisation.matching` | prints the hand estimate of each matching stretch row, with no verdict |
| `python3 -m latwick.characterisation.vref_spread REPORT` | sums the VREF spread from the measured spreads of the bandgap's parts and holds the hand gain from the amplifier input to VREF within 10 % of a second simulation, as the guide "VREF spread from its parts" under `doc/` describes |
| `python3 -m latwick.characterisation.rejection_check TRANSIENT AC` | that the transient runs of `bandgap_rejection` read the bandgap's rejection at 10 kHz within 1 dB of `bandgap_psrr`'s AC figure, from two `signoff sim` outputs at one corner, and prints the 1 MHz figures beside it |
| `python3 -m latwick.characterisation.pnp_check LOG` | that the bench's `area_ratio` lies within 5 % of 8 and its dVEB within 2 % of n kT/q ln 8, with n from a second simulation of one kit unit |
| `python3 -m latwick.characterisation.noise_check` | that a static starving NMOS with its trnoise source beside it gives, over a 20 ms transient, an output noise within 20 % of `.noise` of the same circuit integrated over the same band |
| `python3 -m latwick.studies.crossings ROOT` | that at every crossing run of the current bench under ROOT the ring runs, VREF settles within 1 % over whole periods and the current stays within 20 uA, and that the block comes back from each supply dip; it prints the step responses and ends in `CROSSINGS PASS` |
| `python3 -m latwick.characterisation.jitter_check POST_LOG` | that the jitter bench's `period_jitter_ppm` lies within a factor of 2 of a hand estimate from the same densities, the starving devices' charge noise over their slow edges and VCTRL's noise over a period |

Each prints one line per group or figure and ends in PASS or FAIL. A missing or unreadable input
ends in ERROR with exit status 2.

Two studies print figures with no verdict. They too end in ERROR with exit status 2 on a missing
or unreadable input.

| Command | What it prints |
|---|---|
| `python3 -m latwick.studies.run_time FOLDER --cpu FILE --runs` | the run and CPU seconds of every bench and fault run of a sign-off folder, from the file that `--watch FILE` writes while the runs go on; `.ci/run` prints it for the block |
| `python3 -m latwick.studies.mismatch_spread OUT... [--first N]` | the sample count, mean, sigma over mean and its standard error of each `signoff sim` mismatch output, and the same over its first N samples; it exits 1 when a sample printed an error or no VREF |
| `python3 -m latwick.studies.window_scatter FILE --columns NAMES --start T --periods N` | how the frequency and the average current of a transient move from one window of N whole periods to the next, which the guide "CI run time and budget" uses as the scatter of a figure |

A matched set is what one matched primitive drew, its units, fingers and dummies. Each matched
primitive marks its own top cell with the text `latwick_matched_set` on the text layer 83/44, which
no DRC or LVS deck reads, and the check finds every set through that mark in the GDS, wherever the
cell is placed. Only devices of one kind within one set are compared. A device outside every set,
such as a lone transistor or a kit cell, is ringed but never compared, and a set whose devices
form one group has nothing to match. Both pass with a line that says so.

The centroid part reads each set's cell once, with its own port labels, because every instance of
a cell is the same drawing. It sums the unit centres in database units as exact fractions, so two
groups pass only when their centroids are equal. A PNP group is every unit whose emitter is on one
net. The check cuts each resistor body out of its poly, so every unit has two heads. A unit with
both heads on ground, or with its heads joined, is a dummy, and a unit with one head on ground
belongs to a group. Units form one group when they are chained in series through nets that join
exactly two heads and carry no label. A group is named by the labels at the ends of its chain, and
two chains with the same labels stay two groups. A MOS finger is a channel of poly over diffusion
with its two diffusion ends, an nfet or a pfet by its n-well. A finger whose ends are on one net is
a dummy. Of the two ends, the net that more fingers share is the source, and the fingers of each
drain net are compared with the other drain groups of their kind under the same source, so a
mirror's outputs and a pair's two sides must share a centroid.

The ring part finds the devices in the GDS itself, never in a generator's list: MOS channels
(poly over diffusion, a pfet when the channel lies in n-well), PNP units (their n-well inside the
PNP marker) and res_xhigh_po bodies. Each must lie inside the opening of a closed loop of tap of
the kind that it needs, p-tap for an nfet, a PNP or a resistor and n-tap for a pfet. Every such
loop must have a contact on each of the four sides of each opening and be joined to a labelled
net. A tap with a gap encloses nothing, so the devices that it was meant to hold fail. A matched
set is also ringed as a whole. Every device of the set, dummies included, must lie inside the
openings of one loop of its kind, built from the tap of the set's own cell and of the cells above
it. Tap in the cells below the set's cell, such as the collector ring of one PNP unit, belongs to
a single device and never stands in for the array's ring. A layout that holds rings and no device,
such as a guard ring cell, is checked for its rings alone.

A ring that no device needs, because each device inside also has a closer ring, would pass the
rules above when it is removed or opened. So every ring that the project draws is also listed and
marked, and the two are held against each other.

- The code that types out the schematics writes a ring list beside each cell's schematic,
  `cells/CELL.rings.toml`. `cells/write_cells.py` writes it for each catalogued primitive from the
  catalogue, and `python3 -m latwick.design.netlists` for each block cell from the block's sizes.
  The layout code never writes it. A block cell's list holds every ring below it, down to each PNP
  unit's base and collector rings.
- Each entry gives the ring's name, its kind (`ptap` or `ntap`), its net, how many times the cell
  places it, the instances of the schematic that it encloses, and how many devices of each kind
  each place of it holds.
- Every function that draws a ring marks it on the text layer 83/44 with the text
  `latwick_ring:NAME:WIDTHxHEIGHT:BAND` at the lower left corner of its opening. The opening's size
  and the tap's width are in um. A ring drawn by `draw_ptap_ring` or `draw_ntap_ring` is named after
  the cell that it is drawn in, and a PNP unit's rings are `UNIT.collector` and `UNIT.base`.

Every marked ring is judged from its mark, whether or not a list is given. The tap in the marked
band must be of one kind and form a closed loop around the marked opening, with a contact on each
of the four sides, joined to a labelled net. With `--rings`, each listed ring must also be found as
a mark as many times as it is listed, of its listed kind, joined to its listed net and holding at
least the listed devices of each kind. A PNP counts as held when its emitter lies inside. A listed
ring that is not found and a marked ring that is not listed each fail with the ring's name. Without
`--rings`, a ring that is missing with its mark goes unseen, and a line says that the marked rings
are judged by their marks alone. Whether or not a list is given, a tap shape that would close into
a new loop if a gap of up to 2 um were bridged fails as an open ring, so a ring drawn by hand and
then slotted fails even without a mark.

| Exit status | Last line | Meaning |
|---|---|---|
| 0 | `LAYOUT CHECK PASS` | every device is ringed and every matched group shares its centroid |
| 1 | `LAYOUT CHECK FAIL with N reasons` | each reason is printed on a line of its own before it |
| 2 | `LAYOUT CHECK ERROR: ...` | the GDS can not be read, the top cell is missing, the layout holds no device and no ring, the ring list is missing, unreadable or for another cell, a matched set holds no device or only dummies, or the centroid part can not run |

### Known misses

`make test` lists each known miss as an expected failure with its reason.

| Case | What the check does |
|---|---|
| Two resistor groups meet at a node that joins only their two heads and carries no label | it reads them as one series chain, since connectivity alone can not tell that node from a series link inside a group |
| A matched primitive's cell with its mark deleted and one finger moved | it passes, since a set is found only by its mark and an unmarked cell is compared with nothing |
| An unmarked ring drawn by hand around nothing and cut by two gaps | it passes, since each of the two tap shapes is bridged on its own, and bridging between shapes would also close the space between neighbouring rings such as B3's collector ring and the ring around it |

## Results

The figures below come from `signoff run signoff/primitives.toml` with `signoff` 1.6c, on the
work tree of the commit "Balance the bandgap's amplifier, trim the starving length and hang a
filter capacitor on VREF". Its verdict was `SIGNOFF OPEN`. DRC and extraction passed on all sixteen
cells, LVS on the twelve cells that hold devices, and the three planted faults were caught. Only the
LVS items of the four guard ring cells stayed open, on their "tool:" rows. The per-corner values
are read from `build/signoff/primitives/spec/<bench>/<corner>/run.log` and
`build/signoff/primitives/spec/values.csv` of that run, and `make test` writes them again each time
it runs.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| `area_ratio`, W0p68, W3p40 and bandgap arrays | 8.000 | 8.000 | 8.000 | pnp_area_ratio, 7.6 to 8.4 |
| dVEB, W0p68 array | 56.70 mV | 56.73 mV | 56.67 mV | printed only |
| dVEB, W3p40 and bandgap arrays | 54.42 mV | 54.45 mV | 54.40 mV | printed only |
| VEB of B3 at 1 uA | 679.6 mV | 683.7 mV | 674.8 mV | printed only |
| `ratio_error_pct`, R1 and R2 of `resistor_array_w1p41` | 0.0286 % | 0.0283 % | 0.0297 % | resistor_ratio, at most 1 % |
| `ratio_error_pct`, RA and RB | 0.00029 % | 0.00025 % | 0.00034 % | resistor_ratio, at most 1 % |
| `ratio_error_pct`, R2/R1 of `resistor_array_bandgap` | 0.0426 % | 0.0383 % | 0.0486 % | resistor_ratio, at most 1 % |
| `ratio_error_pct`, R3/R1 of `resistor_array_bandgap` | 0.0752 % | 0.0728 % | 0.0799 % | resistor_ratio, at most 1 % |
| R1 of `resistor_array_w1p41` | 108.9 kOhm | 125.3 kOhm | 92.6 kOhm | printed only |
| `ratio_error_pct`, all four mirrors, worst output | below 1e-8 % | below 1e-8 % | below 1e-8 % | mirror_ratio, at most 1 % |

The mirror outputs match to rounding because every finger of the extracted netlists is the same
kit device at the same bias. The mirror check of the same run found each ratio error and each
output current of the four mirrors equal to those of the same bench on the flat schematics to the
printed digits. The PNP hand check found the dVEB of the bandgap's array within 0.01 % of
n kT/q ln 8 for n = 1.0119 from a lone kit unit.

These are sigmas over 40 fixed-seed mismatch samples, from the project's own stretch rows. The
hand estimates come from `python3 -m latwick.characterisation.matching`, which takes the kit's
mismatch coefficients, 3.356 mV um for the nfet_01v8 threshold, 5.856 mV um for the pfet_01v8
threshold and 4.64 % um for the res_xhigh_po body, each over the square root of W L. For the
mirrors it multiplies the threshold spread by gm/Id of one finger at 0.25 uA from an operating
point at tt, 7.69 /V for the 2/16 pfet and 22.97 /V for the 5/2 nfet. The estimates hold the
threshold term only.

| Stretch row | tt | ss | ff | Hand estimate | Stretch bound |
|---|---|---|---|---|---|
| mirror_sigma_pfet_d2 | 0.988 % | 0.976 % | 0.999 % | 0.80 % | 1 % |
| mirror_sigma_pfet_d3 | 0.689 % | 0.681 % | 0.697 % | 0.69 % | 1 % |
| mirror_sigma_nfet_d2 | 2.986 % | 2.985 % | 2.987 % | 2.44 % | 1 %, missed |
| mirror_sigma_bandgap_d2 | 0.913 % | 0.903 % | 0.923 % | 0.80 % | 1 % |
| mirror_sigma_bandgap_d3 | 0.763 % | 0.754 % | 0.771 % | 0.69 % | 1 % |
| mirror_sigma_bandgap_d4 | 0.836 % | 0.827 % | 0.846 % | 0.69 % | 1 % |
| mirror_sigma_load_d2 | 0.931 % | 0.920 % | 0.941 % | 0.80 % | 1 % |
| resistor_sigma_w1p41 | 0.476 % | 0.476 % | 0.476 % | 0.50 % | 1 % |
| resistor_sigma_w0p69 | 1.150 % | 1.151 % | 1.150 % | 0.99 % | 1 %, missed |
| resistor_sigma_bandgap_r2 | 0.511 % | 0.511 % | 0.511 % | 0.50 % | 1 % |
| resistor_sigma_bandgap_r3 | 0.485 % | 0.485 % | 0.484 % | 0.46 % | 1 % |
| pair_offset_sigma_w10_l3 | 0.523 mV | 0.523 mV | 0.523 mV | 0.43 mV | 1.2 mV |
| pair_offset_sigma_w4_l1 | 1.657 mV | 1.658 mV | 1.655 mV | 1.68 mV | 1.2 mV, missed |

A sigma taken from 40 samples has a standard error of about 11 % of itself, and the seeds are the
same at every corner, so the three corners are not independent draws. A change to one cell of the
benches changes the draws of the cells after it, because each sample takes its values in the order
of the devices in the deck. M4's second unit added two fingers to `mirror_pfet_bandgap`, and
between the runs of the commit "Draw the bandgap's matched sets as primitive cells at the block's
own sizes" and this one the 0.69 um resistor spread moved from 0.965 % to 1.150 %, the 1.41 um one
from 0.556 % to 0.476 % and the tail mirror's from 2.770 % to 2.986 %, with no change to those
cells. The 0.69 um resistor spread now lies 16 % above its estimate and misses its stretch bound,
within about one and a half standard errors of the estimate. The bandgap mirror's D4, now two units
against D1, lies 21 % above the estimate of a two-unit output, and this work has not separated the
current-factor term from that sampling error. The tail mirror, the 0.69 um resistor array and the
small pair miss their stretch bounds. The tail current does not enter VREF, the 0.69 um array and
the small pair are only the library's smaller kinds, and the load enters VREF through the
amplifier, which the guide "VREF spread from its parts" under `doc/` weighs.

The resistor arrays are extracted with the resistance of their wiring, so the ratio errors
include the metal and local interconnect of the series links. The area ratio is exactly 8 in
every run because the extracted PNP netlists hold nine identical kit devices and no wiring
resistance. It therefore proves the device count and wiring of the two emitter groups, not the
layout's own matching.

| Cell | Area | Wiring capacitance |
|---|---|---|
| `pnp_array_w0p68` | 191.74 um2 | 19.81 fF |
| `pnp_array_w3p40` | 484.52 um2 | 40.92 fF |
| `resistor_array_w1p41` | 1278.1 um2 | 47.29 fF |
| `resistor_array_w0p69` | 325.95 um2 | 27.11 fF |
| `mirror_pfet_l16` | 1446.3 um2 | 313.4 fF |
| `mirror_nfet_l2` | 207.56 um2 | 16.11 fF |
| `pair_w10_l3` | 948.1 um2 | 77.83 fF |
| `pair_w4_l1` | 145.66 um2 | 15.82 fF |
| `resistor_array_bandgap` | 5751.2 um2 | 242.5 fF |
| `pnp_array_bandgap` | 664.58 um2 | 21.13 fF |
| `mirror_pfet_bandgap` | 2297.2 um2 | 501.4 fF |
| `mirror_pfet_load` | 813.76 um2 | 166.9 fF |

The planted fault `resistor_array_spacing` cuts the unit gap to 0.19 um, below the kit's poly
spacing of 0.21 um, and sign-off's DRC caught it. The planted fault `guard_ring_removed` draws the
resistor array without its p-tap ring, and `pnp_mesh_removed` draws both PNP arrays without their
tap mesh, so that each unit keeps only its own collector ring. `make layout-check` caught both in
the same run. LVS can not judge the four guard ring cells, because signoff refuses a schematic that
holds no device, so their rows stand in `signoff/pending` with a reason that starts with "tool:",
and the layout check stands in for them. The exact centroid check passed on every built layout,
and each of the twelve one-unit moves of the design review's finding L1 failed it.

## The block

`bandgap_vco` holds the cells `bandgap` and `ring_vco`. `python3 -m latwick.design` sizes both from
short ngspice runs of the kit's devices and writes `build/design/sizes.json`, and
`python3 -m latwick.design.netlists SIZES DIR` types out `cells/bandgap.spice`,
`cells/ring_vco.spice` and `cells/bandgap_vco.spice` from a sizes file.

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V |
| VSS | ground | ground and substrate |
| VREF | analog output | bandgap output, about 1.0 V, for gate loads only |
| CLK | digital output | VCO clock, full swing, for a logic load of 50 fF |

The bandgap is the reference paper's circuit with the resistor at the output. A 4/16 PMOS mirror
feeds B1, one W3p40 PNP unit, and B2, eight units in series with R1, from a `pnp_array`, and M3,
two mirror units, feeds the output node with R3 to ground beside R2 and B3. R1, R2 and R3 are
2, 10 and 48 units of one `resistor_array`, so K = 2 R2/R1 = 10. An amplifier with a 40/3 NMOS
input pair per side and a weak-inversion tail holds the emitter of B1 and the top of R1 together.
M4, two mirror units, feeds the tail's diode, so the tail carries twice the branch current and each
side of the amplifier's 4/16 load carries what one mirror unit carries, which keeps the amplifier
balanced.
A start-up pull-up on VREF drives the gate of its 0.42/2 switch to VSS once the core runs. C1 sits
between the mirror gate line and VDD, and 800 um2 of MIM holds VREF.

The ring VCO takes VREF through a res_xhigh_po low-pass to VCTRL, with one MIM unit at each end of
the resistor. Five stages with 0.42/1 PMOS and 1/0.5 NMOS switches are each starved by a
0.55/16.49 NMOS and loaded by a 15.5 x 14.3 um MIM capacitor. The sizing makes each ring node
0.5 pF in all, the MIM load and the 42 fF of wiring that extraction adds, and trims the starving
length with VCTRL at the bandgap's own VREF, so that the laid-out block runs at 200 kHz. A Schmitt
trigger with long channels restores the last stage, and two inverters drive CLK.

| Bench | Figures | What it does |
|---|---|---|
| `benches/drift.sp` | `vref_drift_pct`, `freq_drift_pct`, `startup_leak_na` | an operating point solved afresh every 5 C from -25 to 80 C and at 27 C, then one transient at each of -25, 0, 27, 55 and 80 C from an operating point solved afresh, every operating point started from nodesets at the nominal solution |
| `benches/mismatch.sp` | `vref_v` | the operating point of one mismatch sample, started from nodesets at the bandgap's nominal solution, with gmin stepping as the fallback |
| `benches/psrr.sp` | `psrr_10k_db`, `psrr_1m_db`, and for each the signal, residue and floor in uV | three transients with the ring running, 10 mV at 10 kHz and 30 mV at 1 MHz on VDD, each tone in and out of phase |
| `benches/psrr_ac.sp` | `psrr_10k_db`, `psrr_1m_db` | a unit AC source on VDD, about the operating point where the ring stands still, for the project's own rows `vref_psrr_ac_10k` and `vref_psrr_ac_1m` |
| `benches/supply.sp` | `freq_shift_pct` | transients at 1.71, 1.8 and 1.89 V in one run |
| `benches/current.sp` | `idd_ua` | the VDD current over whole VCO periods |
| `benches/startup.sp` | `settle_fast_us`, `settle_slow_us` | start from 0 V with a 1 us and a 1 ms supply ramp |
| `python3 -m latwick.characterisation.resistor_tc` | `probe_ratio_cold`, `probe_ratio_hot`, `vref_drift_pct`, `freq_drift_pct` | the drift bench with the res_xhigh_po coefficients restored |
| `benches/headroom.sp` | tail, pair and mirror voltages | the operating point at 1.71 V, judged by no row |
| `benches/jitter.sp` | `period_jitter_ppm`, `period_us`, `period_sigma_ns` | one transient at tt with a trnoise source beside each noisy device, 100 whole periods of CLK from 30 us |
| `benches/rail.sp` | `vref_error_pct`, `freq_error_pct`, `freq_shift_pct`, `idd_ua`, and at each temperature the idle and counting figures, the rail's dip and the periods of the load, the full carry and both window edges | one transient at each of -25, 27 and 80 C on a 10 Ohm rail that the block shares with the wake-up timer under d_cosim and its transistor-level loads, the timer held in reset and then loaded and counting |

The shared-rail bench is typed out by `benches/write_rail_bench.py`. The ideal supply feeds one
10 Ohm resistor, and the block's VDD, through a 0 V source that reads its own current, and the
logic rail both hang from its far end. The timer runs under d_cosim, clocked by CLK through an
`adc_bridge`, and each of its outputs drives a kit inverter on the logic rail through a
`dac_bridge`: 340 fF on the gated clock and 12.5 fF on the window and on each count bit, the loads
that the guide "Wake-up timer switching energy" sizes. The timer is held in reset, with its clock
gated, for three whole periods from 10 us, then released at 38 us with `load` high until 51 us and
`enable` high after that. It loads 65533 and opens its window at 65534 for three counts, so the
window opens, the count wraps from 65535 to 0 and the window closes within the eight whole periods
from the release that the counting figures take. `latwick.characterisation.rail` prints the period
of each and the count at each window edge, and fails a run in which any of them falls outside, or
in which the count does not step by one from its load. The
guide "Shared-rail bench" under `doc/` gives the idle and counting figures side by side.

The drift, supply and current benches start each transient from the block's operating point, and
a switch pulls the first ring node to ground through 10 kOhm for 100 ns, so that the ring runs at
once. Each figure is taken over five whole periods from the first falling edge after 10 us, and
each transient ends at 54 us, which holds the six falling edges from 10 us down to 136 kHz, against
146 kHz at the slowest crossing and 147 kHz at the slowest sign-off point, ss and 80 C. The
frequency is timed on the slow falling edge of the first ring node, and the clock must give as
many edges.
`latwick.characterisation.block` reads each bench's waveforms and prints its figures. When the ring
does not run, the drift bench still prints `vref_drift_pct` and leaves `freq_drift_pct` out, so
that its row fails. The drift bench also leaves the frequency out where VREF over the measured
periods lies more than 1 % from the operating point at the same temperature, since the block has
then settled in another state.

The supply rejection rows are taken with the ring running. Each tone starts with the ring, and
`latwick.characterisation.rejection` projects VREF on each tone over the one whole 10 kHz period
from 30 to 130 us. The first run holds the 10 kHz tone alone, and the second and third hold it in
opposite phase with the 1 MHz tone in phase and in opposite phase. 10 kHz is read from the first
run against the mean of the other two, in which every part that follows the 1 MHz tone cancels,
and 1 MHz from the second against the third. Half the difference is VREF's part and half the sum
the residue, which holds the ring's own kick on VREF. The floor is the same half difference at a
frequency that nothing drives, 30 kHz beside 10 kHz and 1.03 MHz beside 1 MHz. Where the residue
or the floor exceeds a tenth of the signal, the figure is not printed and the run says why, so
that its row fails as not measured. `make test` holds the method against AC on the bandgap alone,
which holds no oscillator: `python3 -m latwick.characterisation.rejection_check` must find the
bench `bandgap_rejection` within 1 dB of `bandgap_psrr` at 10 kHz at tt and 27 C. The guide
"Supply rejection with the ring running and the spread over 300 samples" under `doc/` gives the
figures and why the AC figures of the whole block differ.

The jitter bench is typed out with its noise sources by `python3 -m
latwick.characterisation.noise_sources`, which sizes each source from `.noise` of its device at
its operating point and writes the densities into `benches/jitter_noise.json`. ngspice draws
trnoise afresh in every run whatever seed it is given, so `period_jitter_ppm` moves from run to
run by its sampling error. The guide "Period jitter from device noise" under `doc/` gives the
densities, the sizing and the spread of repeated runs.

Every reader of a transient fails the run when a ring node or VREF leaves the range from -0.3 V to
the supply plus 0.3 V anywhere in the waveform. A transient of the extracted block that diverges
can run its ring nodes at tens of volts with no ngspice error, so such a run gives no figure.

The start-up bench holds the final VREF within 1 % of the DC operating point and the final
frequency within 2 % of five whole periods of its fast run from 30 us on. The final values are
taken over the last five periods after the ramp. The fast run ends at 75 us and the slow run 50 us
after its ramp. The settle time is counted from the end of the ramp to the start of the last period
after which every period stays within both bands, and it is 0 when the block has settled before the
ramp ends.

ngspice drops the temperature coefficients of res_xhigh_po, whose value is an expression. The
`resistor_tc` bench writes signoff's header again with its resistor include pointed at a copy of
the kit's resistor models in which the body and both heads follow `temper`. It prints the ratios
of one probe unit and fails when either lies within 1 % of 1. The restored subcircuit can not
stand ahead of the kit's models in the same deck, because ngspice then fails on the kit's own
definition, as a test shows.

`python3 -m latwick.characterisation.block_check build/signoff/bandgap_vco/spec` holds the drift
frequencies and `freq_drift_pct` against ngspice's own `meas` of the clock, `vref_drift_pct`
against separate operating points at 27 C and the worst temperature, each solved after a reset,
and `idd_ua` against ngspice's average of the supply current. It also holds `startup_leak_na` of
every drift run under 1 nA, the architecture's bound on the start-up leakage into the gate line.
For each rail run it holds the second counting period at 27 C and its VREF average against
ngspice's `meas` of the same waveform, within 0.2 % and 1e-4, and the rail's dip at the full
carry within a factor of 2 of a hand estimate: sixteen bit loads of 12.5 fF charged to 1.8 V
through 10 Ohm over 1.25 times the 10 to 90 % edge of one load. It ends in PASS or FAIL, or ERROR
with exit status 2.

The results on the schematic, with the run that made them, are in the guide "Block results on the
schematic" under `doc/`, and the rows before and after extraction are in the guide "Whole block
layout results".

## Bandgap layout

`python3 -m latwick.layout.bandgap [DIR]` draws `bandgap.gds` from `cells/bandgap_vco.sizes.json`,
and `make build` writes it to `build/gds/`. It places the signed-off cells `resistor_array_bandgap`,
`pnp_array_bandgap`, `mirror_pfet_bandgap`, `mirror_pfet_load`, `pair_w10_l3` and `mirror_nfet_l2`,
draws the start-up devices M5, M6 and M7 each in a ring of its own, and draws C1 and the two C2
units as 20 x 20 um MIM capacitors.

The cells stand in two columns on either side of a routing channel. In the channel every net has
one met3 trunk, and each cell's pins reach their trunks on met2 stubs that cross the channel
straight. The left column holds the resistor array, the PNP array and the capacitors, drawn
mirrored so that their pins face the channel. The PNP's EC and E3 and the capacitor plates run on
met3 to met2 tracks below and above their row. The right column holds the mirrors, the pair, the
tail and the start-up devices. The generator slides the right column up by grid steps until no
stub comes closer to another than the met2 spacing. VDD and VSS run on 2 um trunks, and the ports
VDD, VREF and VSS are labelled on their trunks in the top cell. The gate line's trunk lies between
the load node and VDD, and VREF's between VSS and the bias line, because wire capacitance from the
gate line to a quiet net costs supply rejection, as the guide "Bandgap layout results" shows.

The layout check passes on `bandgap.gds` with six matched sets. `signoff/bandgap_vco.toml` gives
the bandgap its layout with `parasitics = "rc"`. The project's stretch rows `bandgap_vref_*` in
`signoff/block_parts.toml`, which `make parts` runs outside CI, hold the bandgap alone after
extraction on the benches `benches/bandgap_drift.sp`, `benches/bandgap_psrr.sp` and
`benches/bandgap_mismatch.sp`. VREF there carries the ring's control
filter as its load. `benches/write_bandgap_benches.py` types out these benches and
`benches/bandgap_rejection.sp` from the sizes, and writes the nominal operating point that starts
each mismatch sample into both mismatch benches. It also types out the block's drift bench
`benches/drift.sp`, whose operating points start from the same nominal point.
The guide "Bandgap layout results" under `doc/` gives the floorplan, where the area goes, and these
rows after extraction beside the same benches on the schematic.

## Ring VCO layout

`python3 -m latwick.layout.ring_vco [DIR]` draws `ring_vco.gds` from the sizes, and `make build`
writes it to `build/gds/`. The package `latwick/layout/ring_vco/` draws each part in a module of
its own: `stage` the stage cell, `wires` the stage wires, `schmitt` the Schmitt trigger and the
buffer, `control_filter` the filter, and `floorplan` the cell that places them. One stage cell,
holding the starving NMOS under the stage's MIM load and the two switches in rings of their own,
is placed five times in a row. The row holds the stages in the order 5, 1, 4, 2, 3, so that no
stage wire spans more than two stages, and each stage wire runs in a channel under the row and
ends in a hairpin that brings all five to the same drawn length of 44.7 um. The Schmitt trigger
and the buffer stand left of the stages around a channel of met3 trunks. The filter's two
28 x 14.3 um MIM units stand over the right end of the row, turned so that they stand on their top
plate pads, over the filter resistor array, `resistor_array_filter`, which lies on its side under
them, and a met2 riser past the last stage carries the control net up to them. One p-tap ring on
VSS surrounds the whole ring. CLK, VDD and VSS are labelled on met3 at the top left and the bottom
left, VREF on met3 at the right edge beside the filter, and each ring node carries its name on
met2 so that a bench can probe it.

The layout check passes on `ring_vco.gds`. `signoff/bandgap_vco.toml` gives the ring its layout
with `parasitics = "rc"`. The project's stretch rows `ring_freq_drift` and `ring_freq_supply` in
`signoff/block_parts.toml`, which `make parts` runs outside CI, hold the ring alone after extraction
on `benches/ring_drift.sp` and `benches/ring_supply.sp`. Both benches take the bandgap's VREF at
27 C for the run's corner, switch the bandgap off and hold that VREF on the ring from a bench
source. `python3 -m latwick.characterisation.ring_capacitance NETLIST EXTRACTED SCHEMATIC` holds
the frequency shift on extraction within 30 % of the shift that f = I / (N C dV) gives for the wire
capacitance that the extraction adds to each ring node. `make test` gives it the 27 C frequency of
the drift bench at tt on the extracted block and on the block's schematic. The
guide "Ring VCO layout results" under `doc/` gives these results beside the schematic.

## Whole block layout

`python3 -m latwick.layout.bandgap_vco [DIR]` draws `bandgap_vco.gds`, and `make build` writes it
to `build/gds/`. The ring VCO stands in the bandgap's free lower right corner, on the bandgap's
floor, 1 um right of the input pair and under the PMOS mirrors, and reaches 19.1 um past the
bandgap's right edge. VSS runs on met3 and VDD on met4 under the floor from the bandgap's trunks to
the ring's supply pins on its bottom edge, and CLK drops on met2 across both to the block's lower
edge. VREF leaves its trunk on met4 in the gap between the input pair and the start-up switch M6,
runs over the ring and drops to the ring's VREF pin past its right edge. VREF is labelled on met3
at the block's top edge, VSS on met3 and VDD on met4 on their straps under the floor, and CLK on
met2 at the lower edge, so that CLK and VREF leave at opposite edges. The layout check passes on
it.

`signoff/bandgap_vco.toml` gives all three cells their layouts with `parasitics = "rc"`, so every
row of the block is judged on the extracted top cell. The extracted block holds about 4100 wire
resistors with the p-tap rings cut every 10 um, and the configuration has ngspice solve it with KLU, which runs its transients in well
under half the time of the default solver. The guide "Whole block layout results" under `doc/`
gives the block's area and its rows before and after extraction.

## Wake-up timer

`rtl/wakeup_timer.v` is the receiver's wake-up timer in Verilog-2005. It counts the rising edges
of CLK, the block's clock, in 16 bits and opens a listening window at a programmed count for a
programmed number of counts. With the enable low its clock is gated, so that no flop but the
gate's own changes state while the receiver sleeps.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | the VCO's clock |
| `reset_n` | input | 1 | asynchronous reset, active low, to count 0 and the window closed |
| `enable` | input | 1 | counts while high, holds every bit still while low |
| `load` | input | 1 | loads `load_value` at the next rising edge, whether enabled or not |
| `load_value` | input | 16 | the count to load |
| `window_open` | input | 16 | the count at which the window opens |
| `window_length` | input | 16 | the number of counts for which it stays open, 0 for never |
| `count` | output | 16 | the count, 65535 wraps to 0 |
| `window` | output | 1 | high while the count lies within `window_length` counts from `window_open`, across the wrap too |
| `gated_clock` | output | 1 | the clock that the gate lets through, which drives every counting flop, brought out so that the shared-rail bench can load it |

| Event | Timing |
|---|---|
| count | changes on each rising edge of `clk` that the gate lets through |
| window opens | on the rising edge at which the count becomes `window_open` |
| window closes | on the rising edge at which the count becomes `window_open` + `window_length`, modulo 65536 |
| enable and load | taken by the gate at the falling edge before the rising edge that acts on them, so hold them for a whole cycle |
| reset | clears the count and closes the window at once, and the window stays closed until the next counted edge |

`python3 -m latwick.timer.testbench` compiles `tests/timer/wakeup_timer_tb.v` with Icarus and runs
it. The testbench holds the timer, cycle by cycle, against a reference written in the testbench
through reset, counting, a window, a load a few counts below the wrap with a window across it,
the enable held low, a load while idle and a window of no length. It also counts the gated
clock's edges while the enable is low, which must be none. `make test` runs it through pytest,
together with `verilator --lint-only -Wall` on the timer and short tests that a missing
`iverilog` or `vvp`, a compile error, a run without its pass line and a mismatch each fail.

`make` builds the timer into `build/cosim/wakeup_timer.so` for ngspice's d_cosim, through
`python3 -m latwick.timer.cosim`, which runs the script `vlnggen` that ngspice ships. A build
that leaves no library fails, since the script exits 0 even when Verilator stops.
`tests/test_timer_cosim.py` runs the deck `tests/cases/timer_cosim.sp`, which clocks the library
at 100 ns from a pulse source, loads 65530 and opens a window of 4 counts at 65534, and checks
the count and the window after each rising edge against a reference in the test, across the wrap
and both window edges, and the gated clock a quarter period after each rising edge against the
gate.

| Bridge | Setting | Why |
|---|---|---|
| `adc_bridge` into the timer | `in_low` and `in_high` 0.9 V, delays 1 ns | one threshold at half of 1.8 V, so that no input passes an unknown band and each edge falls at the clock's 50 % crossing |
| `dac_bridge` out of the timer | 0 and 1.8 V, `out_undef` 0.9 V, rise and fall 1 ns | full-swing outputs that settle within a few ns, which the test samples 75 ns after each rising edge |

`make timer-energy` synthesises the timer to the kit's sky130_fd_sc_hd cells with Yosys, runs the
gate-level netlist through a full wrap and both window edges in Icarus, and reads its power with
OpenSTA at tt, 25 C and 1.8 V. The guide "Wake-up timer switching energy" under `doc/` gives the
cell count, the area, the energy per count and at the full carry, the clock's share, the hand
estimate and the loads that stand for the timer on the shared rail.

## Behavioural model

`model/bandgap_vco.va` is a Verilog-A model of the whole block for a system simulation. It gives
VREF behind the block's output resistance, a full-swing square wave on CLK at the block's
frequency and the block's current from VDD, each a function of temperature and supply fitted to
the extracted block at one of the three corners. `make` compiles it with OpenVAF into
`build/model/bandgap_vco.osdi`, and a compile error fails the build.

| Port | Direction | Model |
|---|---|---|
| VDD | supply | draws the fitted current |
| VSS | ground | the reference of every other port |
| VREF | analog output | the fitted VREF behind the fitted output resistance |
| CLK | digital output | VDD times a square wave at the fitted frequency, with ideal drive |

| Parameter | Default | Meaning |
|---|---|---|
| `corner` | 0 | the fitted corner, 0 for tt, 1 for ss and 2 for ff |
| `edge_time` | 5 ns | the 10 to 90 % time of each CLK edge |

You load the compiled model in the deck's control section, or with the line `osdi FILE` in your
`.spiceinit`, and place it as an `N` instance of a model card:

```
.control
pre_osdi build/model/bandgap_vco.osdi
.endc
N1 vdd 0 vref clk timing_block
.model timing_block bandgap_vco corner=0 edge_time=5n
```

The model integrates the frequency into a phase, so CLK follows a supply that moves. At the
operating point the phase rests at 0 and CLK sits at half the supply. VREF, the frequency and the
current are each offset + slope dT + curve dT^2 + supply dV about 27 C and 1.8 V, and
`model/bandgap_vco_coefficients.vams` holds the values of each corner with VREF's output
resistance. `python3 -m latwick.characterisation.model_fit` writes that include from
`model/bandgap_vco_figures.csv`, the extracted block's figures at the five fit points, by least
squares, and a test holds the committed include equal to a fresh fit. `make model-fit
RUN='...'` runs the model bench outside CI, takes the block's figures from it into the figures file
with RUN as the name of the run, and fits again.

The bench `model`, a command bench, runs the extracted block and the model at the run's corner at
five points that the fit uses, -25, 27 and 80 C at 1.8 V and 27 C at 1.71 and 1.89 V, and three
that it does not, 0 and 55 C at 1.8 V and 80 C at 1.75 V. It prints `vref_error_pct` and
`freq_error_pct`, the model's worst error against the block, and the worst of each group, and it
reads VREF's output resistance from a 10 nA load at 27 C and 1.8 V. The block check holds the
bench's model frequency and VREF at 27 C and 1.8 V against a plain deck of the model timed by
ngspice's `meas`, within 0.1 %. The guide "Behavioural model" under `doc/` gives model and block
side by side.

## Hand-over views

| View | File | Written by |
|---|---|---|
| xschem symbol | `views/bandgap_vco.sym` | hand-written |
| LEF abstract | `views/bandgap_vco.lef` | Magic's `lef write -hide` on the block's layout, through `views/write_lef.tcl` |
| Datasheet | `doc/datasheet.md`, with its plots `doc/datasheet_*.png` | `python3 -m latwick.characterisation.datasheet` from `doc/datasheet_source.json` |

The symbol places an instance of the subcircuit `bandgap_vco` with the ports VDD, VSS, VREF and
CLK in the order of `cells/bandgap_vco.spice`, VDD and VSS as inout and VREF and CLK as outputs.
You add `views/` to `XSCHEM_LIBRARY_PATH` and include the subcircuit, the schematic or the
extracted netlist, in your deck. A test netlists a small schematic that places the symbol with
xschem and holds its instance line against the subcircuit's ports, and a copy of the symbol with
two pins swapped must fail it.

`make` writes the LEF from the block's layout into `build/lef/bandgap_vco.lef`. Each port is a
pin on the metal where the top cell labels it, CLK on met2, VREF and VSS on met3 and VDD on met4,
and all other metal lies under obstructions. `signoff/bandgap_vco.toml` names the committed LEF
for signoff's lef check and in a `[[rebuilt]]` entry, so that it must equal the one just built.

`make datasheet RUN='...'` collects the figures of the block's last sign-off run into
`doc/datasheet_source.json` and writes the datasheet and its plots from it, with RUN as the name
of the run. `make test` writes a datasheet from its own sign-off run into `build/datasheet/` and
holds every figure of it against that run's report, and tests hold the committed datasheet equal
to a fresh write of its source and every figure of it against that source.

## Planted faults of the block

| Fault | Patch | Caught by |
|---|---|---|
| `pnp_ratio_one_to_one` | B2 drawn and netlisted as one unit of the PNP array, the other seven outer emitters left open | vref_drift on the extracted block |
| `r2_halved` | R2 at 5 units in the sizes, which the layout and the schematic both follow | vref_drift on the extracted block |
| `vco_control_open` | the control wire between the filter and the starving gates cut in the ring's layout generator | LVS of `ring_vco` |
| `vco_control_open_block` | the same cut | LVS of `bandgap_vco` |
| `vco_outer_ring_removed` | the ring VCO's outer p-tap ring, and with it its mark, left out of its layout generator | `make layout-check`, which finds the listed ring `ring_vco` missing |
| `timer_window_late` | the wake-up timer's window closing a cycle late | the timer's Icarus testbench, through `python3 -m latwick.timer.testbench` |

Each patch's first lines say that it is a deliberate test bug. Each fault's build draws the
layouts again, and the two drift faults type out the schematics again, so that LVS still passes
under them.

## Open items

`signoff/pending` is the one list of what is not met. A row is removed once its item passes, and
no release is cut while a row stands.
