Whole block layout results
==========================

This guide shows you how the whole block ``bandgap_vco`` is laid out, where its
area goes, and how each row of the specification moves from the schematic to
the layout extracted with wire resistance. The generator is
``latwick/layout/bandgap_vco.py``, and ``make build`` writes
``build/gds/bandgap_vco.gds`` from ``cells/bandgap_vco.sizes.json``.

Floorplan
---------

The top cell places one ``bandgap`` and one ``ring_vco``. The bandgap's right
column holds its small cells, the tail, the input pair and the start-up
switches, in a column 30 um wide under the two long PMOS mirrors, and left a
corner of about 95 x 67 um empty beside them. The ring stands in that corner on
the bandgap's floor, 1 um right of the input pair and 16 um under the load
mirror, and reaches 20.5 um past the bandgap's right edge. Its filter stands
over the right end of its stages, so that it is 113.01 x 50.73 um, as the guide
"Ring VCO layout results" shows.

Both supplies reach the ring under the bandgap's floor. VSS runs on met3 from its
trunk to the ring's VSS pin on the ring's bottom edge, and VDD turns down to met4
under the VSS strap and rises into the ring's VDD pin, so that the two never
cross. CLK drops on met2 across both straps to the block's lower edge. VREF
leaves its trunk on met4 in the 2 um gap between the input pair and the start-up
switch M6, runs over the ring and drops to the ring's VREF pin past the ring's
right edge. It crosses the channel's trunks from the bias line to VDD, the gate
line among them, on met4 over 0.4 um each. VREF is labelled on met3 at the
block's top edge and CLK on met2 at its lower edge, so that they leave at
opposite edges, and VSS on met3 and VDD on met4 on their straps under the floor.
The layout check passes on the top cell with every matched set of both cells,
and against ``cells/bandgap_vco.rings.toml``, which lists the 55 rings of both
cells under 25 names.

Area
----

The block measures 264.67 x 107.37 um, or 28416 um2, within the specification's
stretch row ``area`` of at most 30000 um2. The figures come from the layout of
the commit "Stand the ring VCO in the bandgap's free corner with its filter over
the stages, split the ring's generator into its parts, and size the ring's loads
for the extracted wiring". The layout before it measured 246.41 x 141.40 um, or
34841 um2, with the ring above the bandgap.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Area
     - Share
   * - Bandgap, with the ring's 4766.1 um2 inside it
     - 25242.8 um2
     - 88.8 %
   * - Ring VCO past the bandgap's right edge
     - 966.9 um2
     - 3.4 %
   * - Strip under the bandgap's floor, for the supply straps and CLK
     - 1058.7 um2
     - 3.7 %
   * - Space right of the bandgap above the ring, and VREF's drop
     - 1147.9 um2
     - 4.0 %

The block misses the aim of 25000 um2 by 13.7 %. The bandgap alone takes 25243
um2, of which 45.5 % is tracks and empty space, as the guide "Bandgap layout
results" shows, so a smaller block needs a new floorplan of the bandgap itself.
This work has not drawn one.

Sign-off
--------

``signoff/bandgap_vco.toml`` gives ``bandgap``, ``ring_vco`` and ``bandgap_vco``
their layouts with ``parasitics = "rc"``, so every row of the block is judged on
the extracted top cell. The extracted block holds about 9000 wire resistors,
7536 of them in the VSS taps, and ngspice solves it with KLU. On the current
bench at tt, 27 C and 1.8 V, run four at a time beside other work, one 100 us
transient took 51 s with KLU and 129 s with the default solver, and the average
current differed by 0.06 %.

The guide "CI run time and budget" gives the time that each bench of the block
takes in ``.ci/run``, on two processors and on eight.

Five planted faults run on the layout. Each patch's first lines say that it is a
deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Fault
     - Patch
     - Caught by
   * - ``pnp_ratio_one_to_one``
     - only one outer unit of the PNP array keeps its emitter on EO, in the
       array's layout and netlist alike
     - ``spec:vref_drift``
   * - ``r2_halved``
     - R2 at 10 units in the sizes, which the resistor array's layout and the
       schematic both follow
     - ``spec:vref_drift``
   * - ``vco_control_open``
     - a 0.5 um gap between the riser and the filter's control line
     - LVS of ``ring_vco``
   * - ``vco_control_open_block``
     - the same gap
     - LVS of ``bandgap_vco``
   * - ``vco_outer_ring_removed``
     - the ring VCO's outer ring and its mark left out of its generator
     - ``make layout-check``

With R2 at 10 units the resistor array can not split into two mirrored rows and
falls back to one row, whose far end holds three pins. The bandgap generator
steps each of them out past the array's end to a met3 riser of its own, which
drops to its net's level in the gap under the array. On that layout DRC and LVS
passed in a ``signoff run --only drc,lvs`` on a copy with the patch applied.

VREF from operating points
--------------------------

The drift bench reads VREF every 5 C from -25 to 80 C and at 27 C. A DC sweep
starts each point from the one before, and on the extracted block Newton then
stops short of the solution. In ngspice runs outside sign-off on the extracted
tt netlist of this layout, the sweep gave 1.00097 V at 27 C, a fresh operating
point gave 1.00107 V, and a sweep with a tolerance of 1e-5 and up to 1000
iterations a point gave 1.00108 V. That tighter sweep landed on other DC
solutions at ss and ff, and fresh points, with gmin stepping or without, landed
on another solution at one to three temperatures of ss.

The bench therefore solves each point afresh after a reset. The first point must
lie within 10 mV of a fresh one at 27 C, and every later point within 2 mV of
the line through the two points before it, which the block's smooth drift
follows to within 0.1 mV. A point past its bound is solved again from the one
before, which can leave it about 0.1 mV short, and the run log names it. In one
run of the bench at ss the fresh point at -15 C converged only by ngspice's
transient fallback and landed 5.3 mV low, a value that the earlier bound of
10 mV from the point before let through. On a netlist of the
extracted bandgap joined to the ring as drawn, the fresh point at -25 C landed
on 0 V, and the bench solved it again from 27 C to 1.00045 V. The block check
solves its second operating points after a reset too, and holds VREF at 27 C
and at the worst temperature within 0.1 mV of the bench at every corner.

Rows before and after extraction
--------------------------------

Each cell holds the worst value over the temperatures and supplies that the row
names, at one corner. The figures after extraction come from ``signoff run
signoff/bandgap_vco.toml`` in the ``.ci/run`` of the commit "Judge every block
row on the extracted whole block, solve the drift bench's VREF afresh at each
degree, and plant the drift faults in the layout", on a fresh clone, whose
verdict was ``SIGNOFF OPEN``. The figures before extraction come from
``signoff sim signoff/bandgap_vco.toml BENCH --schematic`` for each bench on the
same commit. The commit that adds this guide changes neither the cells nor the
benches. The ``.ci/run`` of the later commit "Check the drift bench's first point
against a fresh one at 27 C, and share the block layouts' file writing and
command line" gave the same values, line for line. Every row below is met at
every corner.

The six rows of the block's use case:

.. list-table::
   :header-rows: 1
   :widths: 28 14 10 16 16 16

   * - Row
     - Specification
     - Corner
     - Schematic
     - Extracted
     - Move
   * - vref_drift
     - at most 1 %
     - tt
     - 0.247 %
     - 0.256 %
     - +0.010 points
   * -
     -
     - ss
     - 0.252 %
     - 0.260 %
     - +0.008 points
   * -
     -
     - ff
     - 0.243 %
     - 0.251 %
     - +0.008 points
   * - vref_sigma
     - at most 0.01
     - tt
     - 0.0079
     - 0.0060
     - -23.9 %
   * -
     -
     - ss
     - 0.0082
     - 0.0062
     - -24.1 %
   * -
     -
     - ff
     - 0.0076
     - 0.0058
     - -23.6 %
   * - vref_psrr_10k
     - at least 40 dB
     - tt
     - 44.59 dB
     - 41.74 dB
     - -2.85 dB
   * -
     -
     - ss
     - 44.06 dB
     - 40.88 dB
     - -3.18 dB
   * -
     -
     - ff
     - 44.34 dB
     - 42.65 dB
     - -1.69 dB
   * - freq_drift
     - at most 8 %
     - tt
     - 1.80 %
     - 1.82 %
     - +0.02 points
   * -
     -
     - ss
     - 1.29 %
     - 1.22 %
     - -0.07 points
   * -
     -
     - ff
     - 2.59 %
     - 2.57 %
     - -0.02 points
   * - freq_supply
     - at most 2 %
     - tt
     - 1.01 %
     - 0.89 %
     - -0.12 points
   * -
     -
     - ss
     - 0.91 %
     - 0.88 %
     - -0.03 points
   * -
     -
     - ff
     - 1.04 %
     - 1.00 %
     - -0.03 points
   * - supply_current
     - at most 20 uA
     - tt
     - 4.71 uA
     - 4.78 uA
     - +1.4 %
   * -
     -
     - ss
     - 4.00 uA
     - 4.07 uA
     - +1.8 %
   * -
     -
     - ff
     - 5.59 uA
     - 5.69 uA
     - +1.8 %

The other rows of the block, with the stretch row of the rejection at 1 MHz:

.. list-table::
   :header-rows: 1
   :widths: 28 14 10 16 16 16

   * - Row
     - Specification
     - Corner
     - Schematic
     - Extracted
     - Move
   * - vref_psrr_1m
     - at least 20 dB
     - tt
     - 27.77 dB
     - 25.85 dB
     - -1.91 dB
   * -
     -
     - ss
     - 28.85 dB
     - 26.95 dB
     - -1.90 dB
   * -
     -
     - ff
     - 26.62 dB
     - 24.68 dB
     - -1.95 dB
   * - startup_slow
     - at most 1000 us
     - tt
     - 0.0 us
     - 0.0 us
     - 0.0 us
   * -
     -
     - ss
     - 0.0 us
     - 0.0 us
     - 0.0 us
   * -
     -
     - ff
     - 0.0 us
     - 0.0 us
     - 0.0 us
   * - startup_fast
     - at most 1000 us
     - tt
     - 18.5 us
     - 21.0 us
     - +2.5 us
   * -
     -
     - ss
     - 24.5 us
     - 27.5 us
     - +3.0 us
   * -
     -
     - ff
     - 13.8 us
     - 15.9 us
     - +2.1 us
   * - vref_drift_resistor_tc
     - at most 1 %
     - tt
     - 0.255 %
     - 0.248 %
     - -0.007 points
   * -
     -
     - ss
     - 0.250 %
     - 0.250 %
     - 0.000 points
   * -
     -
     - ff
     - 0.251 %
     - 0.244 %
     - -0.007 points
   * - freq_drift_resistor_tc
     - at most 8 %
     - tt
     - 1.00 %
     - 1.03 %
     - +0.03 points
   * -
     -
     - ss
     - 0.34 %
     - 0.35 %
     - +0.01 points
   * -
     -
     - ff
     - 2.10 %
     - 1.86 %
     - -0.24 points

Largest moves
-------------

Each move below is judged against a tenth of the row's limit. Where a split is
given, it comes from ngspice runs of the bench's deck at the row's worst
temperature and supply, on netlists that join the bandgap and the ring as
extracted or as drawn in the schematic, with the top cell's own wiring in the
flat netlist only.

* vref_sigma falls by about 24 % at every corner over its 40 samples. Over 300
  samples the extracted spread lies only 5.5 to 5.7 % below the schematic's,
  about one standard error of the difference, so the fall over 40 samples is
  mostly the draw of those samples. The guide "Supply rejection with the ring
  running and the spread over 300 samples" gives the six 300-sample figures.
* vref_psrr_10k was taken by AC in this run, and loses 1.7 to 3.2 dB. The row
  is now taken with the ring running, and the AC figure is the project's own row
  ``vref_psrr_ac_10k``, as the guide "Supply rejection with the ring running and
  the spread over 300 samples" describes. At 80 C the schematic gives 44.59, 44.09
  and 44.96 dB at tt, ss and ff. The extracted bandgap with the ring as drawn
  gives 41.83, 40.99 and 42.74 dB, the bandgap as drawn with the extracted ring
  44.48, 43.98 and 44.86 dB, the two extracted cells joined without the top
  cell's wiring 41.75, 40.91 and 42.65 dB, and the flat top cell 41.74, 40.90
  and 42.64 dB. The bandgap's own wiring thus makes the move, through the gate
  line's wire capacitance that the guide "Bandgap layout results" traces. The
  ring and the top cell's straps cost about 0.1 dB. The row keeps 0.88 dB of
  margin at ss.
* vref_psrr_1m loses 1.9 dB at every corner, which the same guide traces to
  drain diffusion and to the 14 fF between VDD and VREF in the bandgap.
* vref_drift rises by 0.008 to 0.010 points. With the extracted ring and the
  bandgap as drawn the tt figure stays at its schematic value of 0.247 %, so
  the bandgap's extraction makes the move. The bandgap alone moved by as much.
* supply_current rises by 1.4 to 1.8 %. At ff, 80 C and 1.89 V, ngspice's
  average over 40 to 100 us gives 5.578 uA on the schematic, 5.572 uA with the
  extracted bandgap, 5.736 uA with the extracted ring and 5.677 uA on the flat
  top cell, so the ring's extraction makes the move. Which part of the ring
  draws the extra current was not found.
* startup_fast rises by 2.1 to 3.0 us of its 1000 us, and the extracted ring
  runs about 8 % slower, as the guide "Ring VCO layout results" shows. The
  settle time was not split further.
* freq_supply falls by up to 0.12 points and freq_drift moves by up to 0.07
  points, both far inside a tenth of their limits. The ring alone moved by
  similar amounts after extraction, as the guide "Ring VCO layout results"
  shows.
* freq_drift_resistor_tc falls by 0.24 points at ff and vref_drift_resistor_tc
  moves by 0.007 points or less. startup_slow stays at 0 us, since the block
  settles before the 1 ms ramp ends.

What was not run
----------------

* The area row is missed, and no floorplan that meets it has been drawn.
* The splits above were run at one temperature and supply for each row, and
  the split of vref_drift at tt only. The spread of vref_sigma was not split.
* The row ``period_jitter`` has no bench, and the rows of the shared rail and of
  the behavioural model stand in ``signoff/pending``.
* The split of vref_drift with the extracted bandgap and the ring as drawn ran
  before the drift bench checked its first point, landed on 0 V at -25 C and
  gave 100 %, so it is left out above.
