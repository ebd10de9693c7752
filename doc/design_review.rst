Design review
=============

The design review of the architecture, titled "Design review of the first
plan", checked the plan in "latwick architecture" against the locked limits
and the pending list. It looked for failures in ordinary operation, at limits
and mode changes, and in the budgets, by reading, hand calculation and short
ngspice runs with ideal stand-ins for undesigned parts. This page shows you
what it found, how the plan answers each finding and what is to prove it.
The items in its section "Checked and holding" need no fix and are not
repeated here.

Reading the table
-----------------

You read each row of `Findings`_ as one finding under the review's
identifier. S1 to S7 come from its section "Serious findings" and m1 to m9
from its section "Minor findings", and the severity is the review's. The
failing case is what goes wrong without the fix, with figures from the
review and not from sign-off. The cover is the bench, test or fault that is
to show the fix holds.

The block is sized and every block bench runs on its schematic, so a cover
that the sizing issue brings names its run and result. Those results were
taken on the schematic, before the block was laid out. "The block run" below
is the ``.ci/run`` on a fresh clone that the guide "Block results on the
schematic" names, where you find every row's figures. A cover that a later
part brings says which part, and `Parts that bring the covers`_ lists those
parts.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - With minimum-length ring switches (5 stages, 0.42/16 starving NMOS
       at 1.0 V, 0.5 pF loads) the frequency rises by 9.0 to 10.1 % at
       80 C over tt, ss and ff, because the starving current falls by only
       0.09 %/K while the swing term rises by 0.2 %/K.
     - Serious
     - The ring switches and the Schmitt trigger use long channels, which
       gave -0.4 to +2.2 % with a 0.42/1 PMOS in the review. Raising VCTRL
       towards 1.2 V is the second knob. The drift budget carries +1 % for
       the restored resistor coefficient.
     - Drift and resistor_tc benches at tt, ss and ff in the block run.
       With 0.42/1 PMOS and 1/0.5 NMOS switches the ring at 80 C sits
       -1.2 % (tt), -0.9 % (ss) and -1.7 % (ff) from its 27 C frequency,
       and the worst freq_drift over -25 to 80 C is 2.68 % at ff, or
       2.00 % with the coefficient restored.
   * - S2
     - A 0.15 V level shift added for amplifier headroom multiplies the M1
       to M2 mismatch by about 7, which alone gives 1.8 % VREF sigma over
       40 samples at tt.
     - Serious
     - No level shift. A wide weak-inversion NMOS pair (W/L of 10 or
       more, 90 um2 or more each), a weak-inversion tail and 4/16
       moderate-inversion mirror units.
     - Mismatch bench in the block run: vref_sigma 0.0080 (tt), 0.0082
       (ss) and 0.0078 (ff) over 40 samples. The headroom bench, run by
       ``signoff sim signoff/bandgap_vco.toml headroom --schematic``, gave
       at ss, 80 C and 1.71 V a pair VGS of 0.430 V and 0.130 V across the
       tail. At ss, -25 C and 1.71 V the mirror VSG is 1.300 V, above the
       review's 1.24 V, and the amplifier output sits at 0.410 V, which
       still leaves its pair 0.20 V of drain to source voltage.
   * - S3
     - A plain resistor_tc deck gets the kit's models first, so ngspice
       ignores its own resistor subcircuit with only a warning and the
       rows pass on flat resistors at every corner.
     - Serious
     - A command bench defines the restored resistor ahead of
       ``$SIGNOFF_HEADER``, prints R(-25)/R(27) and R(80)/R(27) of a
       probe, and fails when either is within 1 % of 1.
     - resistor_tc in the block run: R(-25)/R(27) of 1.135, 1.127 and
       1.143 and R(80)/R(27) of 0.877, 0.885 and 0.869 at tt, ss and ff.
       ``test_bench_code_on_the_flat_model_fails`` runs the bench's code
       on the kit's flat model and sees it exit with status 1. The
       restored subcircuit could not stand ahead of the header as the fix
       says, since ngspice fails on the kit's definition beside it
       (``test_restored_subcircuit_beside_the_kit_one_breaks_ngspice``).
       The bench points a copy of the header at restored resistor models
       instead, the other way that the architecture gives.
   * - S4
     - A model fitted at tt alone misses the ring frequency at ss
       (153.5 kHz) and ff (227.1 kHz) against 187.8 kHz at tt by 18 to
       21 %.
     - Serious
     - A command bench reads SIGNOFF_PROCESS, SIGNOFF_RES and
       SIGNOFF_CAP, and the model holds coefficient tables per corner.
     - Model bench at ss and ff, with the Verilog-A model.
   * - S5
     - With B2 as one PNP unit the core current is set by an offset
       across R1, VREF falls to between 0.1 and 0.5 V and the ring stops,
       so the failed frequency measure voids the drift run instead of
       failing vref_drift.
     - Serious
     - The drift bench prints the DC VREF before any transient and lists
       its frequency measures in may_fail.
     - The fault pnp_ratio_one_to_one, caught in the block run by
       vref_drift on the schematic at 8.1 to 8.5 %. A drift run of the
       patched schematic with ``signoff sim`` showed VREF at 0.64 V at
       27 C and the ring stopped at most temperatures, so the bench left
       freq_drift_pct out and still printed vref_drift_pct. Since the
       block was laid out, the fault draws B2 as one unit and vref_drift
       catches it on the extracted block, as the guide "Whole block layout
       results" says.
   * - S6
     - With a guard ring removed, the rule that every ring is closed holds
       vacuously, and a list of expected rings kept in the generator goes
       away in the same patch.
     - Serious
     - The layout check derives the rings it requires from the devices it
       finds in the GDS. It fails on devices with no ring, on a missing top
       cell and on an unreadable GDS.
     - ``python3 -m latwick.checks.layout``, run by ``make layout-check``
       on every catalogued cell, finds MOS channels, PNP units and
       resistor bodies in the GDS and requires each inside a closed,
       contacted, labelled ring of its kind. ``tests/test_rings.py``
       fails a device with no ring, a ring with a gap, a ring bare on one
       side, a ring of the wrong kind, an unlabelled ring, an unreadable
       GDS, a missing top cell and a layout with no device and no ring.
       The fault guard_ring_removed, the resistor array drawn without its
       ring, was caught by ``make layout-check`` in sign-off.
   * - S7
     - At ff, 80 C and 1.89 V each nA drawn from the mirror gate line moves
       VREF by about 1.4 mV through I/Gm, so a 0.1 uA start-up leakage
       budget allows about 14 %.
     - Serious
     - The start-up gate is driven to its rail after start, and its
       leakage into the gate line must stay under 1 nA at ff and 80 C.
     - startup_leak_na of the drift bench, the worst over -25 to 80 C,
       was 3.2 pA at ff in the block run, and the block check holds it
       under 1 nA at every corner. Under the 1:1 PNP fault, where the start-up stays
       on, the same figure read 60 to 72 nA.
   * - m1
     - M3 drawn as one 4/8 device falls in another model bin and gives
       0.827 uA, where two 2/8 units give 0.998 uA.
     - Minor
     - M3 is two unit instances and never uses m=.
     - ``cells/bandgap.spice`` holds XM3A and XM3B as 4/16 units, and
       ``test_m3_is_two_instances_of_the_mirror_unit`` checks it. LVS of
       the bandgap and of the whole block passes on that schematic.
   * - m2
     - The start-up bench judges settling only against each run's own
       final values, so a wrong steady state can pass as settled.
     - Minor
     - The final VREF and frequency are also held against the drift
       bench's values at the same corner and temperature.
     - The start-up bench holds each ramp's final VREF within 1 % of the
       DC operating point and its final frequency within 2 % of the drift
       bench's measure, repeated in the same run, and leaves the settle
       figure out when either misses. Its tests cover a final VREF just
       inside and just past the band.
   * - m3
     - ``make test`` could run sign-off without building, and ``.ci/run``
       could lose the exit status.
     - Minor
     - ``make test`` depends on the whole build, and ``.ci/run`` exits
       with the status of make after it prints the pending list.
     - ``make test`` and ``.ci/run`` run both sign-offs and the block
       check, green on a fresh clone in the block run.
   * - m4
     - The ring's kickback puts 13.6 mV peak to peak of ripple on a bare
       0.25 pF VREF node.
     - Minor
     - A res_xhigh_po and MIM filter feeds VCTRL inside the VCO, a MIM
       capacitor holds VREF, and the rail bench averages VREF over whole
       VCO periods.
     - The filter of eight res_xhigh_po_0p35 units and two 20 x 20 um MIM
       units and 800 um2 of MIM on VREF are in the schematic. The
       averaging comes with the shared-rail bench.
   * - m5
     - A settle_slow_us figure near zero trips the unit check of signoff.
     - Minor
     - The start-up bench prints 0 when the block settles before the ramp
       ends, and settle_slow_us is listed in as_printed.
     - The start-up bench printed settle_slow_us as 0 at every corner and
       temperature of the block run, and lists it in as_printed.
   * - m6
     - signoff writes its tables to ``build/signoff/NAME/spec/``, and no
       step built the OSDI model or the Verilator library.
     - Minor
     - make builds both, the datasheet generator reads ``build/signoff``,
       and a test compares the datasheet with ``report.json``.
     - The OSDI and Verilator targets with the Verilog-A model and the
       shared-rail bench, the test with the datasheet generator.
   * - m7
     - The VCO current budget was 2.5 to 5 times too low, because it left
       out the crowbar current of the Schmitt trigger.
     - Minor
     - The block budget is restated at 8 to 12 uA, and the Schmitt trigger
       uses long channels.
     - Current bench in the block run: at most 5.60 uA, at ff, 80 C and
       1.89 V, under the restated budget of 8 to 12 uA.
   * - m8
     - CI would take near 60 minutes on 2 cores.
     - Minor
     - The start-up transients stop a fixed time after settling, and every
       run is counted in the CI budget.
     - The fast start-up run stops at 90 us and the slow one 50 us after
       its ramp. The guide "CI run time and budget" counts every run of
       the block's sign-off on two processors, as finding L12 asks.
   * - m9
     - The primitives row for a dVEB of 51 to 57 mV passed W0p68 units by
       only 0.3 mV, since their ideality is 1.055, and it could not catch a
       1:7 array.
     - Minor
     - Before locking, the row was replaced by the area ratio from VEB of
       the centre unit at I/8 against the eight outer units at I.
     - pnp_area_ratio from the pnp_array bench on pnp_array_w0p68 and
       pnp_array_w3p40 in ``signoff/primitives.toml``, met at tt, ss and
       ff in the ``make test`` run that the README's results name.

Parts that bring the covers
---------------------------

The primitives part, the guard rings, the sizing issue and the block layout are finished.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - What it brings
   * - The sizing issue, "Bandgap and ring VCO: sizing and schematic,
       every block bench on the schematic"
     - The block sizes, the schematic, and every block bench run on the
       schematic
   * - The block layout
     - The bandgap, ring VCO and whole-block layouts with their DRC, LVS
       and extraction
   * - The shared-rail bench
     - The rail bench with the wake-up timer under d_cosim
   * - The guard rings
     - The n-well and p-tap ring primitives and the ring part of the
       layout check
   * - The PNP and resistor arrays
     - The PNP 1:8 array area_ratio bench, the res_xhigh_po resistor array
       ratio bench, the centroid layout check and the planted fault
       resistor_array_spacing, run by ``make test``
   * - The Verilog-A model
     - The model and its command bench
   * - The build and CI scripts
     - The make targets and ``.ci/run``. Their primitives part is done,
       and the block's steps follow the parts above.
   * - The datasheet generator
     - The generated datasheet and its comparison with ``report.json``

Later findings
--------------

The review's section "Later findings" holds more. L1 was found by a random
draw of one-unit moves on the four built primitive cells, L2 by a random draw
of layout mutants on the eight device cells, L3 by reading the printed list of
open items, L4 and L5 by running the layout check on the kit's own cells, L6
and L14 by a random draw of 60 layout mutants that could land in subcells, L7
and L13 by a transient of the extracted block with a tone on VDD, L8 and L9 by
300 mismatch samples as a new user would run them, L10 by a run of the
extracted block at the design frequency, L11 by reading the repair that L6 asks
for, L12 by timing ``.ci/run`` on a fresh clone pinned to two
processors, L15 and L16 by AC runs that added capacitance at one node of
the extracted bandgap at a time, or fed the ring from a copy of VREF, L17
and L18 by jitter runs with some or none of the noise sources in place, and
L19 by a profile of one transient of the extracted block. L20 to L24 come
from the review of the later phase, and L25 from the sixth review, which timed
``.ci/run`` on a fresh clone pinned to two processors of a slow host. The
table below holds the findings whose repair has landed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 28 32

   * - Id
     - Failing case
     - Fix
     - Cover
   * - L1
     - The centroid check passed two groups whose centroids lay up to one
       grid step apart. One unit of a group of n moved by k grid steps
       shifts its group's centroid by only k/n of a step, so twelve of 30
       drawn moves of 1 to 10 steps passed on the four built cells.
     - Centroids are compared exactly, as fractions of a database unit.
       The same repair groups resistor units by their series chains, so
       that a group with one end on VSS, two groups that share a labelled
       node and two chains with the same labels are each found, and it
       reports every pair of groups apart.
     - The twelve moves in ``tests/test_centroid_moves.py``, each failing,
       with the four built cells passing. The resistor cases in
       ``tests/test_layout_check.py``, where two groups that meet at an
       unlabelled node are still read as one chain and stay listed as an
       expected failure.
   * - L2
     - With the tap mesh of a PNP array deleted, or its outer side cut by
       a 1 um slot, the layout check still passed, because each unit sat in
       its own collector ring and the ring part asked only that each device
       lie in some closed loop.
     - Each matched set must lie whole inside the openings of one loop of
       its kind, built from the tap of the set's own cell and the cells
       above it, so that the collector ring of one unit drawn in the unit's
       cell never stands in for the array's ring. The rule for each single
       device stays.
     - ``tests/test_matched_sets.py``: the mesh deleted and a slot across
       the left, right and top side at both array sizes, and the ring
       deleted from ``mirror_nfet_l2`` and ``resistor_array_w0p69``, each
       failing. A set whose outermost units end one grid step inside the
       opening passes and one grid step across it fails. The planted fault
       ``pnp_mesh_removed`` draws both arrays without their mesh, and
       ``make layout-check`` must fail on it.
   * - L3
     - With no block layout, signoff has no item under the block's drc,
       lvs, pex and fault rows and refuses those rows, so the printed list
       named neither the unbuilt layouts nor the open fault
       vco_control_open.
     - The project's rows ``latwick:layout:bandgap``,
       ``latwick:layout:ring_vco``, ``latwick:layout:bandgap_vco`` and
       ``latwick:fault:vco_control_open`` stand in ``signoff/pending`` until
       the signoff rows of the layout issues take over.
     - The pending list, which ``.ci/run`` prints.
   * - L4
     - The kit's PNP cell and a two-finger kit transistor, each one group,
       ended in LAYOUT CHECK ERROR with "nothing to match".
     - A device outside every matched set is not compared, and a set of one
       group passes with a line that says it has nothing to match.
     - The kit's cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40, read from the
       kit, passes. A two-unit set with one emitter group passes its
       centroid part with that line. A resistor row of one group passes.
   * - L5
     - The kit's inverter inv_1 failed with its nfet and pfet compared
       through their shared output, and every block would have failed the
       same way.
     - A matched set is what one matched primitive drew, found by the mark
       ``latwick_matched_set`` that each matched primitive puts in its own
       top cell on the text layer. Only devices of one kind within one set
       are compared, nfet and pfet apart, and nets outside a set need no
       label.
     - A composed layout of ``pnp_array_w0p68``, ``mirror_nfet_l2`` and a
       lone nfet in its own ring passes, and fails with one unit of the
       array moved. The kit's inverter fails for its two missing rings
       only, with no centroid line. A cell whose mark is deleted is
       compared with nothing, so a moved finger in it passes. That case
       stays listed as an expected failure.
   * - L6
     - A guard ring that no device needs could be removed or opened
       unseen. In the review's draw of 60 mutants, the ring VCO's outer
       p-tap ring cut by a 1 um slot on its right side, the own ring of the
       Schmitt trigger's feedback nfet deleted, and the ring of its own
       around B3 deleted all passed, because each device inside still had a
       closer ring or its collector ring.
     - Every ring that the project draws is listed beside its cell's
       schematic and marked in the GDS by the function that draws it. The
       layout check finds each listed ring as a mark, closed within its
       band, contacted on all four sides, joined to its listed net and
       holding its listed devices, and fails a listed ring that is not
       found and a marked ring that is not listed. A tap shape that a gap of
       up to 2 um would close is an open ring, marked or not.
     - ``tests/test_ring_marks.py``: the three survivors, each failing with
       the ring's name, and every primitive guard ring deleted and slotted
       at both sizes beside a lone nfet in its own ring, each failing, with
       the whole layouts passing. Hand-drawn unmarked rings with a gap of
       1.0 and 2.0 um are reported open and one of 2.1 um is not. Every
       built cell and block cell passes against its committed list, and the
       kit's two PNP cells pass with no list.
   * - L7
     - The whole block's rejection was taken by AC about its operating
       point, where the ring stands at its metastable midpoint and draws
       crowbar current, a state that never occurs in use. At ss and 80 C
       AC read 40.88 dB against 43.55 dB from a transient with the ring
       running, in the review's runs.
     - The rows ``vref_psrr_10k`` and ``vref_psrr_1m`` are taken from a
       the ring running, from transients with the tones on VDD in and out
       of phase.
       The AC figures stay as the project's own rows
       ``vref_psrr_ac_10k`` and ``vref_psrr_ac_1m`` at the
       specification's bounds, and the same pair on the bandgap alone is
       held against its AC figure.
     - The guide "Supply rejection with the ring running and the spread
       over 300 samples": 44.09 to 45.68 dB at 10 kHz with the ring
       running, against 40.88 to 43.13 dB by AC, and the bandgap alone
       within 0.008 dB of its AC figure at 10 kHz, which ``make test``
       holds within 1 dB.
   * - L8
     - The 40-sample spread after extraction, 0.0060 at tt against 0.0079
       on the schematic, was read as a move caused by the layout.
     - 300-sample runs outside CI stand beside the 40-sample rows, with
       the standard error of each.
     - The same guide: 300 samples give 0.00730 after extraction and
       0.00774 on the schematic at tt, 5.5 to 5.7 % apart at each corner,
       about one standard error of the difference.
   * - L9
     - A mismatch sample could be voided by an error that ngspice printed
       in a failed first Newton attempt, although source stepping then
       solved it.
     - Each sample's operating point starts from nodesets of the block's
       nominal solution, which the bench writer solves and writes into
       both mismatch benches.
     - The same guide: 1800 samples, 300 at each corner on the schematic
       and after extraction, solved with no error.
   * - L10
     - After extraction the block ran at 184.2 kHz at tt, 27 C and 1.8 V,
       against 200.3 kHz on the schematic, because the wiring adds about
       42 fF to each 495 fF ring node.
     - The sizing holds each ring node at 0.5 pF in all: the MIM load is
       0.5 pF less the extracted wire capacitance, written down as a
       design input, and the trim of the starving length simulates the ring
       with that capacitance on each node and VCTRL at the bandgap's own
       VREF.
     - The project's stretch row ``ring_frequency``, 196 to 204 kHz at tt
       after extraction: 199.43 kHz, with 147.94 kHz at ss and 266.81 kHz
       at ff printed by the drift bench, in run K of the guide "Whole block
       layout results".
   * - L11
     - The mark is written by the function that draws the ring, so a patch
       that leaves the ring VCO's outer ring out of its generator also
       leaves out its mark, and a check that reads only the marks finds
       nothing missing.
     - The list of rings that a cell must hold comes from the code that
       types out the schematics, from the catalogue for the primitives and
       from the block's sizes for the block cells, never from the layout
       code, and the committed lists must equal a fresh write.
     - The planted fault ``vco_outer_ring_removed`` in
       ``signoff/bandgap_vco.toml``, on which ``make layout-check`` must
       print that the listed ring ``ring_vco`` is not found, and the same
       patch drawn and checked in ``tests/test_ring_marks.py``.
   * - L12
     - CI on two cores ran past the project's bound of 60 minutes and past
       the CI runner's stop at 120. A fresh clone pinned to two processors
       took 130 min 51 s, with 256 CPU minutes of ngspice on the extracted
       block, before the rejection pairs, jitter, rail and model benches
       exist. The time step is no lever, since 100 ns diverges on the
       extracted block with no ngspice error.
     - Each transient starts the ring at its operating point and is
       measured over five whole periods, the drift bench solves its
       operating points every 5 C, and the stretch rows of the bandgap
       alone and the ring alone run outside CI by ``make parts``. Every
       transient reader voids a run whose ring node or VREF leaves the
       rails by more than 0.3 V. The run seconds of each bench and the
       budget for the benches to come are kept in a guide, and
       ``.ci/run`` prints its processor count and its time.
     - The guide "CI run time and budget", with the timed two-processor
       run, each bench's run seconds and the figures before and after
       each change. The rail cases in ``tests/test_block_figures.py``,
       one just inside and one just outside each rail, a diverged ring
       node, a supply run held to its own supply and a file without a
       ring node.
   * - L13
     - At 200 kHz the ring's kick on VREF repeats at five times its
       frequency, exactly 1 MHz, so one transient with a 1 MHz tone reads
       the kick as the supply's part.
     - Each point runs twice with the tones in opposite phase. Half the
       difference of the two projections is the signal, half the sum the
       residue, and the part at an undriven frequency the floor. A figure
       whose residue or floor exceeds a tenth of its signal is printed as
       not measured.
     - ``tests/test_rejection.py`` with a common part and a floor just
       inside and just past a tenth, and the residues and floors of every
       point in the guide, at most 2.6 % of the signal.
   * - L14
     - A PNP unit's own rings were seen neither by the layout check nor by
       LVS. In the same draw, the base ring of a unit deleted, or its
       collector ring slotted, passed, because the array's outer ring still
       enclosed every unit, and a slot leaves both nets whole.
     - The unit marks its base and collector rings, and each array's list
       names them once for every unit, with the mesh and the ring around
       the lone units as rings of their own.
     - ``tests/test_ring_marks.py``: one unit of ``pnp_array_w3p40`` with
       its base ring deleted, its base ring slotted and its collector ring
       slotted, one unit of ``pnp_array_w0p68`` with its base ring deleted,
       and ``pnp_array_bandgap`` with the ring around B3 deleted, each
       failing.
   * - L15
     - The amplifier's tail carried the current of one mirror unit, so each
       load device carried half of what a mirror unit carries, and the
       load's gate sat 79 mV above the gate line at tt, 27 C and 1.8 V on
       the schematic. The unbalanced amplifier, with its pair at half the
       gm, let supply current through the wire capacitance of its output
       and load nodes act as an input error: 0.1 pF from the load's gate to
       VSS cost the extracted bandgap 1.2 dB at 10 kHz.
     - M4 is two mirror units, so that M11 and the tail carry twice the
       branch current and each load device what a mirror unit carries. The
       load's gate now sits 9 mV from the gate line.
     - The rows vref_psrr_10k, vref_psrr_1m and the project's AC rows, with
       the gain over the runs before in the guide "Whole block layout
       results", section "Rejection against the runs before".
   * - L16
     - At the AC operating point the ring's five starving devices stand in
       triode, and their gate capacitance couples the ring nodes, which follow
       VDD, into VCTRL, whose filter resistor carries that current into VREF.
       With the ring fed from a copy of VREF, the schematic's AC figure at
       10 kHz rose from 44.03 to 49.16 dB at ss and 80 C.
     - The starving device keeps a width of 0.55 um and its length is
       trimmed, which leaves it 30 % less gate area than 0.66/20, and one of
       the two filter capacitors moves to the filter's VREF end.
     - The project's AC rows ``vref_psrr_ac_10k`` and ``vref_psrr_ac_1m``, with
       the same table.
   * - L17
     - At ngspice's default tolerance the extracted block's period spread
       read 6838 ppm on CLK and 404 ppm on a ring node with no noise source
       at all, since each edge lands about 2 ns off.
     - The jitter bench tightens reltol to 1e-4.
     - The guide "Period jitter from device noise", section "Numerical floor",
       with the floor of the bench as committed, 396 ppm on CLK.
   * - L18
     - A trnoise source beside a ring switch, sized at the switch's on state,
       kept driving the node while the switch was off. With only the five MP
       sources in place, the spread read 471 ppm on the ring node against a
       floor of 228 ppm.
     - Each switch's source is gated by the stage's input about the trip
       point.
     - The same guide, runs S3 to S5, where the gated sources add nothing that
       the floor lets one see.
   * - L19
     - The kit writes the body of each res_xhigh_po unit as a resistance that
       depends on the voltages across it, and ngspice evaluates that
       expression at every Newton iteration. In a 20 us transient of the
       extracted block, the 134 units took about 4.2 s of 7.9 s, which left
       ``.ci/run`` on two processors no room for the benches still to come.
     - The bandgap's resistor units are 36.8 um long in place of 18.4 um, so
       that R1, R2 and R3 are 2, 10 and 48 units of the same total
       resistance, in one common-centroid row. The extracted block holds 72
       units, and the same transient takes 4.1 s.
     - The guide "CI run time and budget", section "Longer resistor units",
       with the CPU seconds of every bench before and after.
   * - L25
     - On a slow host, ``.ci/run`` on a fresh clone pinned to two processors
       took 81 min 2 s, with 7624 CPU seconds of ngspice in the block's rows
       and 798 in its faults, where the developers' host had counted 5065 in
       the rows. The rail, model, receiver and trimmed-bandgap benches still
       to come would have put that host near 105 minutes.
     - The p-tap guard rings take a cut about every 10 um, which halves the
       extracted block's wire resistors and its matrix factoring, and the
       drift, supply and current benches take their figures from 10 us in
       place of 20 us and end at 54 us, with the start-up bench's fast
       reference from 30 us. Every row, corner, temperature, supply point,
       sample and measured period stays, and extraction stays at "rc".
     - The guide "CI run time and budget", section "Seventy per cent of the
       CPU", with the CPU seconds of every bench of two pairs of runs side by
       side on one host, the figures before and after against their window
       scatter, and the budget for the benches still to come.

Cases from the second review of the plan
----------------------------------------

A second review of the plan found one case that the first missed.

.. list-table::
   :header-rows: 1
   :widths: 6 54 15 25

   * - Case
     - Failing case
     - Status
     - Cover
   * - 1
     - The shared-rail bench never reaches the timer's largest switching
       event. The counter leaves reset at 0, so it counts only about 100
       VCO periods in the 500 us of a rail case and bits 7 to 15 never
       toggle. The full carry from 65535 to 0 charges about 320 fF at once
       beside the window edge, and no measured period contains it.
     - Covered
     - The shared-rail bench loads the counter with 65533 and opens the
       window at 65534 for three counts, so that the full carry and both
       window edges fall in its eight measured counting periods at every
       corner and temperature. Its post script prints the period of each
       and fails a run in which any of them falls outside, and
       ``tests/test_rail.py`` holds a window that closes in the last
       counting period and one that closes after it.
