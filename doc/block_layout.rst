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
corner of about 111 x 67 um empty beside them. The ring stands in that corner on
the bandgap's floor, 1 um right of the input pair and 16 um under the load
mirror, and reaches 2.2 um past the bandgap's right edge. Its filter stands
over the right end of its stages, so that it is 113.01 x 50.64 um, as the guide
"Ring VCO layout results" shows.

Both supplies reach the ring under the bandgap's floor. VSS runs on met3 from its
trunk to the ring's VSS pin on the ring's bottom edge, and VDD turns down to met4
under the VSS strap and rises into the ring's VDD pin, so that the two never
cross. CLK drops on met2 across both straps to the block's lower edge. VREF
leaves its trunk on met4 in the 2 um gap between the input pair and the start-up
switch M6, runs over the ring and drops to the ring's VREF pin past the ring's
right edge. It crosses the channel's trunks from the bias line to VDD, the gate
line among them, on a met4 wire 0.3 um wide. VREF is labelled on met3 at the
block's top edge and CLK on met2 at its lower edge, so that they leave at
opposite edges, and VSS on met3 and VDD on met4 on their straps under the floor.
The layout check passes on the top cell with every matched set of both cells,
and against ``cells/bandgap_vco.rings.toml``, which lists the 55 rings of both
cells under 25 names.

Area
----

The block measures 262.95 x 107.37 um, or 28232 um2, within the specification's
stretch row ``area`` of at most 30000 um2. The figures come from the layout of
the commit "Balance the bandgap's amplifier, trim the starving length and hang
a filter capacitor on VREF". The layout before the ring moved into the
bandgap's corner measured 246.41 x 141.40 um, or 34841 um2, with the ring above
the bandgap. Between the two, the layout of the commit "Read the 1 MHz
rejection from its own pair of runs at 30 mV, narrow VREF's met4 run, and name
the ring's sizing in the review" measured 264.57 x 107.37 um, or 28406 um2,
with M4 as one mirror unit, so that the bandgap was 15.2 um narrower and the
ring reached 19.1 um past it.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Area
     - Share
   * - Bandgap, with the ring's 5609.9 um2 inside it
     - 26816.0 um2
     - 95.0 %
   * - Ring VCO past the bandgap's right edge
     - 112.4 um2
     - 0.4 %
   * - Strip under the bandgap's floor, for the supply straps and CLK
     - 1051.8 um2
     - 3.7 %
   * - Space right of the bandgap above the ring, and VREF's drop
     - 251.4 um2
     - 0.9 %

The block misses the aim of 25000 um2 by 12.9 %. The bandgap alone takes 26816
um2, and the guide "Bandgap layout results" shows that about half of its
outline is tracks and empty space, so a smaller block needs a new floorplan of
the bandgap itself. This work has not drawn one.

Sign-off
--------

``signoff/bandgap_vco.toml`` gives ``bandgap``, ``ring_vco`` and ``bandgap_vco``
their layouts with ``parasitics = "rc"``, so every row of the block is judged on
the extracted top cell, and ngspice solves it with KLU. When the block held
about 9000 wire resistors, 7536 of them in the VSS taps, one 100 us transient of
the current bench at tt, 27 C and 1.8 V, run four at a time beside other work,
took 51 s with KLU and 129 s with the default solver, and the average current
differed by 0.06 %. With the p-tap rings cut every 10 um it holds 4068, 2859 of
them on VSS.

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
     - R2 at 5 units in the sizes, which the resistor array's layout and the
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

Signoff judges every fault above. With the bandgap's resistor array in two
mirrored rows, Magic's resistance extraction of the whole block under
``r2_halved`` left the substrate terminal of one PNP unit on a node that no
resistor reached, and signoff stopped the fault's run, so a test on the bandgap
alone stood in for it. Since the resistor units were lengthened, as the guide
"Bandgap layout results" gives in its section "Longer resistor units", the array
and the fault's R2 of 5 units lie in one row. The fault's run then extracts,
and it reads vref_drift of 5.30 % at ss against at most 1 % in run R of the
guide "CI run time and budget", so the test that stood in for it is gone.

When a group is odd, the resistor array can not split into two mirrored rows
and falls back to one row, whose far end holds three pins. The bandgap generator
steps each of them out past the array's end to a met3 riser of its own, which
drops to its net's level in the gap under the array. A test of the generator
draws the bandgap with R2 at 11 units and runs the layout check on it.

How the benches measure
-----------------------

Every bench of the block loads CLK with 50 fF. The drift, supply and current
benches start each transient from the block's operating point, and a switch
pulls the first ring node to ground through 10 kOhm for the first 100 ns, so
that the ring runs at once and no node is driven past the rail.
``latwick.characterisation.block`` then times the ring on the slow falling edge
of the first ring node over five whole periods from 10 us, and CLK must give as
many edges.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Bench
     - What it runs
     - What it gives
   * - ``drift``
     - the operating points of the section `VREF from operating points`_,
       before any transient, then one transient of 54 us at each of -25, 0,
       27, 55 and 80 C
     - ``vref_drift_pct`` from the operating points, so that a ring that does
       not run still leaves it judged, ``freq_drift_pct`` from the
       transients, and ``startup_leak_na`` from a copy of the start-up switch
       M6 biased as M6 is
   * - ``supply``
     - one transient of 54 us at each of 1.71, 1.8 and 1.89 V in one run
     - ``freq_shift_pct``, against the 1.8 V frequency of the same sample and
       temperature
   * - ``current``
     - one transient of 54 us
     - ``idd_ua``, the VDD current averaged over the five periods
   * - ``startup``
     - the DC operating point, then the block from 0 V with a supply ramp of
       1 us and one of 1 ms
     - ``settle_fast_us`` and ``settle_slow_us``, each printed only where the
       run's final VREF lies within 1 % of the operating point and its final
       frequency within 2 % of five whole periods of the fast run from 30 us
   * - ``headroom``
     - the operating point at 1.71 V, at 80 C and at -25 C
     - the room that the weak-inversion tail and the mirror keep, as the input
       common mode, the tail's VDS, the pair's VGS, the mirror's VSG and M3's
       VSD, which no row judges and the guide "Design review" reads at ss

The drift and current benches time the same five periods again with ngspice's
own ``meas`` lines, which the block check holds against the post script's
figures, as the guide "Block results on the schematic" gives in its section
"Second measures". The drift bench's ``meas`` lines fail where the ring does
not run, which its configuration allows, since its post script then leaves
``freq_drift_pct`` out and the row fails.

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
signoff/bandgap_vco.toml`` on the work tree of the commit "Balance the bandgap's
amplifier, trim the starving length and hang a filter capacitor on VREF", run
on eight processors, whose specification phase ended ``OPEN`` on the pending
rows alone. Call it run K. The figures before extraction come from ``signoff
sim signoff/bandgap_vco.toml BENCH --schematic`` for each bench, run in a second
work tree with the same cells.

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
     - 0.196 %
     - 0.199 %
     - +0.003 points
   * -
     -
     - ss
     - 0.205 %
     - 0.208 %
     - +0.004 points
   * -
     -
     - ff
     - 0.189 %
     - 0.192 %
     - +0.003 points
   * - vref_sigma
     - at most 0.01
     - tt
     - 0.0074
     - 0.0076
     - +0.0001
   * -
     -
     - ss
     - 0.0077
     - 0.0077
     - +0.0000
   * -
     -
     - ff
     - 0.0071
     - 0.0074
     - +0.0003
   * - vref_psrr_10k
     - at least 40 dB
     - tt
     - 53.13 dB
     - 47.93 dB
     - -5.20 dB
   * -
     -
     - ss
     - 52.41 dB
     - 46.87 dB
     - -5.54 dB
   * -
     -
     - ff
     - 53.78 dB
     - 49.06 dB
     - -4.72 dB
   * - freq_drift
     - at most 8 %
     - tt
     - 1.49 %
     - 1.43 %
     - -0.06 points
   * -
     -
     - ss
     - 0.78 %
     - 0.74 %
     - -0.04 points
   * -
     -
     - ff
     - 2.35 %
     - 2.26 %
     - -0.09 points
   * - freq_supply
     - at most 2 %
     - tt
     - 1.02 %
     - 0.88 %
     - -0.14 points
   * -
     -
     - ss
     - 0.96 %
     - 0.92 %
     - -0.04 points
   * -
     -
     - ff
     - 0.98 %
     - 1.04 %
     - +0.06 points
   * - supply_current
     - at most 20 uA
     - tt
     - 5.83 uA
     - 5.92 uA
     - +1.6 %
   * -
     -
     - ss
     - 4.99 uA
     - 5.09 uA
     - +1.9 %
   * -
     -
     - ff
     - 6.94 uA
     - 7.12 uA
     - +2.5 %
   * - vref_psrr_1m
     - at least 20 dB
     - tt
     - 30.19 dB
     - 29.01 dB
     - -1.18 dB
   * -
     -
     - ss
     - 31.41 dB
     - 29.67 dB
     - -1.75 dB
   * -
     -
     - ff
     - 28.87 dB
     - 27.09 dB
     - -1.77 dB
   * - startup_slow
     - at most 1000 us
     - tt
     - 0.0 us
     - 0.0 us
     - +0.0 us
   * -
     -
     - ss
     - 0.0 us
     - 0.0 us
     - +0.0 us
   * -
     -
     - ff
     - 22.1 us
     - 0.0 us
     - -22.1 us
   * - startup_fast
     - at most 1000 us
     - tt
     - 15.5 us
     - 17.8 us
     - +2.2 us
   * -
     -
     - ss
     - 14.9 us
     - 17.3 us
     - +2.3 us
   * -
     -
     - ff
     - 11.3 us
     - 13.2 us
     - +1.8 us
   * - vref_drift_resistor_tc
     - at most 1 %
     - tt
     - 0.332 %
     - 0.328 %
     - -0.004 points
   * -
     -
     - ss
     - 0.331 %
     - 0.327 %
     - -0.004 points
   * -
     -
     - ff
     - 0.332 %
     - 0.328 %
     - -0.004 points
   * - freq_drift_resistor_tc
     - at most 8 %
     - tt
     - 0.56 %
     - 0.51 %
     - -0.05 points
   * -
     -
     - ss
     - 0.59 %
     - 0.64 %
     - +0.04 points
   * -
     -
     - ff
     - 1.47 %
     - 1.43 %
     - -0.04 points
   * - vref_psrr_ac_10k
     - at least 40 dB
     - tt
     - 48.22 dB
     - 44.74 dB
     - -3.48 dB
   * -
     -
     - ss
     - 47.21 dB
     - 43.65 dB
     - -3.56 dB
   * -
     -
     - ff
     - 49.35 dB
     - 46.01 dB
     - -3.35 dB
   * - vref_psrr_ac_1m
     - at least 20 dB
     - tt
     - 30.35 dB
     - 28.45 dB
     - -1.90 dB
   * -
     -
     - ss
     - 31.63 dB
     - 29.73 dB
     - -1.90 dB
   * -
     -
     - ff
     - 28.95 dB
     - 27.02 dB
     - -1.93 dB

Every row is met at every corner before and after extraction. The rejection
at 10 kHz falls on extraction by 4.72 to 5.54 dB with the ring running and by
3.35 to 3.56 dB by AC, and at 1 MHz by 1.18 to 1.77 dB and 1.90 to 1.93 dB,
through the wire capacitance of the bandgap's gate line and load node, which
the section `Rejection against the runs before`_ weighs. supply_current rises
by 1.6 to 2.5 %, startup_fast by 1.8 to 2.3 us, and the ring runs 8.4 % slower
after extraction, as the guide "Ring VCO layout results" shows. startup_slow
reads 22.1 us on the schematic at ff and 27 C, where the schematic block settles
after the supply ramp ends, and 0 after extraction.

The project's own rows ``ring_frequency`` and ``area`` are met: 199.43 kHz at
tt, with 147.94 kHz at ss and 266.81 kHz at ff printed, and 28232 um2.

Rows before and after this layout
---------------------------------

The figures before come from the block sign-off of run F of the guide "CI run
time and budget", the fresh-clone ``.ci/run`` of the commit "Name the design
review's findings L7 to L9 and L13 with their covers, and give the rejection and
spread figures with the runs behind them", with the ring above the bandgap at
184 kHz and M4 as one mirror unit. The figures after are those of run K. Every
binding row is met at every corner in both.

.. list-table::
   :header-rows: 1
   :widths: 28 14 10 16 16 16

   * - Row
     - Specification
     - Corner
     - Before
     - After
     - Move
   * - vref_drift
     - at most 1 %
     - tt
     - 0.254 %
     - 0.199 %
     - -0.055 points
   * -
     -
     - ss
     - 0.261 %
     - 0.208 %
     - -0.052 points
   * -
     -
     - ff
     - 0.250 %
     - 0.192 %
     - -0.058 points
   * - vref_sigma
     - at most 0.01
     - tt
     - 0.0060
     - 0.0076
     - +0.0015
   * -
     -
     - ss
     - 0.0062
     - 0.0077
     - +0.0015
   * -
     -
     - ff
     - 0.0058
     - 0.0074
     - +0.0016
   * - vref_psrr_10k
     - at least 40 dB
     - tt
     - 44.75 dB
     - 47.93 dB
     - +3.18 dB
   * -
     -
     - ss
     - 44.09 dB
     - 46.87 dB
     - +2.78 dB
   * -
     -
     - ff
     - 45.28 dB
     - 49.06 dB
     - +3.77 dB
   * - freq_drift
     - at most 8 %
     - tt
     - 1.86 %
     - 1.43 %
     - -0.44 points
   * -
     -
     - ss
     - 1.25 %
     - 0.74 %
     - -0.52 points
   * -
     -
     - ff
     - 2.60 %
     - 2.26 %
     - -0.34 points
   * - freq_supply
     - at most 2 %
     - tt
     - 0.90 %
     - 0.88 %
     - -0.02 points
   * -
     -
     - ss
     - 0.82 %
     - 0.92 %
     - +0.10 points
   * -
     -
     - ff
     - 0.95 %
     - 1.04 %
     - +0.08 points
   * - supply_current
     - at most 20 uA
     - tt
     - 4.76 uA
     - 5.92 uA
     - +24.4 %
   * -
     -
     - ss
     - 4.08 uA
     - 5.09 uA
     - +24.8 %
   * -
     -
     - ff
     - 5.66 uA
     - 7.12 uA
     - +25.7 %
   * - vref_psrr_1m
     - at least 20 dB
     - tt
     - 25.80 dB
     - 29.01 dB
     - +3.20 dB
   * -
     -
     - ss
     - 26.87 dB
     - 29.67 dB
     - +2.80 dB
   * -
     -
     - ff
     - 24.68 dB
     - 27.09 dB
     - +2.41 dB
   * - startup_slow
     - at most 1000 us
     - tt
     - 0.0 us
     - 0.0 us
     - +0.0 us
   * -
     -
     - ss
     - 0.0 us
     - 0.0 us
     - +0.0 us
   * -
     -
     - ff
     - 0.0 us
     - 0.0 us
     - +0.0 us
   * - startup_fast
     - at most 1000 us
     - tt
     - 21.0 us
     - 17.8 us
     - -3.2 us
   * -
     -
     - ss
     - 27.5 us
     - 17.3 us
     - -10.2 us
   * -
     -
     - ff
     - 15.9 us
     - 13.2 us
     - -2.7 us
   * - vref_drift_resistor_tc
     - at most 1 %
     - tt
     - 0.248 %
     - 0.328 %
     - +0.080 points
   * -
     -
     - ss
     - 0.250 %
     - 0.327 %
     - +0.077 points
   * -
     -
     - ff
     - 0.244 %
     - 0.328 %
     - +0.084 points
   * - freq_drift_resistor_tc
     - at most 8 %
     - tt
     - 0.98 %
     - 0.51 %
     - -0.47 points
   * -
     -
     - ss
     - 0.36 %
     - 0.64 %
     - +0.27 points
   * -
     -
     - ff
     - 1.94 %
     - 1.43 %
     - -0.51 points
   * - vref_psrr_ac_10k
     - at least 40 dB
     - tt
     - 41.74 dB
     - 44.74 dB
     - +3.00 dB
   * -
     -
     - ss
     - 40.88 dB
     - 43.65 dB
     - +2.77 dB
   * -
     -
     - ff
     - 42.65 dB
     - 46.01 dB
     - +3.36 dB
   * - vref_psrr_ac_1m
     - at least 20 dB
     - tt
     - 25.85 dB
     - 28.45 dB
     - +2.60 dB
   * -
     -
     - ss
     - 26.95 dB
     - 29.73 dB
     - +2.78 dB
   * -
     -
     - ff
     - 24.68 dB
     - 27.02 dB
     - +2.35 dB

Moves beyond the scatter
~~~~~~~~~~~~~~~~~~~~~~~~

The guide "CI run time and budget" gives, in its section "Scatter of a settled
transient", how far a figure moves from one window of five periods to the next
with no change to the block: up to 0.07 % in frequency and 3.6 % in the average
current. The drift bench's VREF and the AC figures are operating points and
repeat exactly. Against that, these rows moved.

* Every rejection figure rose, by 2.8 to 6.3 dB at 10 kHz and by 2.2 to 3.4 dB
  at 1 MHz. The next section gives each figure and its cause.
* vref_drift falls from 0.25 to 0.20 %, and vref_drift_resistor_tc rises from
  0.25 to 0.33 %. With the amplifier balanced, its systematic offset no longer
  enters VREF, and the sizing chose R3 of 96 units for VREF of 1.0 V.
* vref_sigma rises from 0.0060 to 0.0076 at tt, and by as much at ss and ff.
  signoff seeds each sample by its number, and the layout lists its devices in
  another order, so the same 40 seeds draw other mismatch. Over 300 samples the
  extracted spread was 0.00730 at tt before this layout, as the guide "Supply
  rejection with the ring running and the spread over 300 samples" gives. The
  new figure lies within 4 % of it, inside the standard error of a 40-sample
  draw, 11 % of itself. The 300 samples were not run again for this design.
* supply_current rises by 1.01 to 1.46 uA, 24 to 26 %, as M4's second unit and
  the tail each carry one more branch current.
* freq_drift falls from 1.86 to 1.43 % at tt and from 1.25 to 0.74 % at ss,
  and freq_drift_resistor_tc moves by -0.51 to +0.27 points. The ring now
  starves through a narrower and shorter device, whose current follows
  temperature differently from that of the 0.65/20 device.
* startup_fast falls by 2.7 to 10.2 us, the most at ss, as the ring runs 8 %
  faster and the amplifier, at twice its current, slews the gate line sooner.
* freq_supply moves by up to 0.10 points, within the scatter.

Rejection against the runs before
---------------------------------

The new floorplan was to lose no rejection. The table below gives every figure
after extraction and its move against run F, whose AC figures equal those of
run P2 of the guide "Supply rejection with the ring running and the spread over
300 samples", since the two layouts differ only by the ring marks.

.. list-table:: Rejection of run K, and its move against run F
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - Corner
     - Temp.
     - 10 kHz, ring running
     - 1 MHz, ring running
     - 10 kHz, AC
     - 1 MHz, AC
   * - tt
     - -25 C
     - 50.77 dB, +5.442
     - 30.32 dB, +2.340
     - 46.91 dB, +4.153
     - 30.46 dB, +2.496
   * - tt
     - 27 C
     - 49.07 dB, +3.758
     - 30.23 dB, +3.387
     - 45.61 dB, +3.872
     - 29.40 dB, +2.552
   * - tt
     - 80 C
     - 47.93 dB, +3.180
     - 29.01 dB, +3.202
     - 44.74 dB, +2.999
     - 28.45 dB, +2.600
   * - ss
     - -25 C
     - 49.37 dB, +4.290
     - 31.88 dB, +2.724
     - 46.00 dB, +3.681
     - 31.91 dB, +2.709
   * - ss
     - 27 C
     - 48.16 dB, +3.343
     - 30.73 dB, +2.754
     - 44.58 dB, +3.116
     - 30.77 dB, +2.728
   * - ss
     - 80 C
     - 46.87 dB, +2.781
     - 29.67 dB, +2.798
     - 43.65 dB, +2.769
     - 29.73 dB, +2.782
   * - ff
     - -25 C
     - 51.61 dB, +6.314
     - 29.01 dB, +2.314
     - 48.02 dB, +4.893
     - 28.82 dB, +2.205
   * - ff
     - 27 C
     - 50.40 dB, +4.723
     - 27.99 dB, +2.354
     - 46.93 dB, +3.883
     - 27.92 dB, +2.337
   * - ff
     - 80 C
     - 49.06 dB, +3.772
     - 27.09 dB, +2.415
     - 46.01 dB, +3.357
     - 27.02 dB, +2.346

Every figure rose, by at least 2.78 dB with the ring running at 10 kHz, 2.31 dB
at 1 MHz, 2.77 dB by AC at 10 kHz and 2.20 dB by AC at 1 MHz. vref_psrr_10k
keeps 6.87 dB of margin at ss and 80 C, and vref_psrr_ac_10k 3.65 dB.

The ring's retune to 200 kHz first cost up to 0.16 dB. The commit "Read the 1
MHz rejection from its own pair of runs at 30 mV, narrow VREF's met4 run, and
name the ring's sizing in the review" widened the starving device to 0.66 um,
and AC runs at ss and 80 C outside sign-off traced the fall to that width and to
the smaller loads, not to the floorplan. Three changes win it back, found by AC
runs that moved one thing at a time.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Change
     - Why
     - Gain
   * - M4 of two units, so that the tail carries twice the branch current
     - With the tail at one branch current, each load device carried half a
       mirror unit's current, and the load's gate sat 79 mV above the gate
       line at tt, 27 C and 1.8 V on the schematic. Capacitance from the
       amplifier's output and load nodes to VSS then let supply current act
       as an input error. 0.1 pF more from the load's gate to VSS cost the
       extracted bandgap 1.2 dB at 10 kHz, and 10 fF more on the gate line
       1.3 dB. Balanced, the load's gate sits 9 mV from the gate line and the
       pair runs at twice its gm.
     - On the schematic bandgap with its filter load at 1.8 V, 10 kHz rose
       from 48.4 to 59.5 dB at tt and -25 C and from 49.1 to 53.7 dB at tt
       and 80 C. With this and the filter's change, the extracted bandgap
       alone at tt and 27 C rose from 45.93 to 50.10 dB by AC.
   * - The starving device at 0.55 um with its length trimmed, 16.49 um, in
       place of 0.66/20
     - At the AC operating point the starving devices stand in triode, and
       their gate capacitance couples the ring nodes, which follow VDD, into
       VCTRL, whose filter resistor carries the current into VREF. With the
       ring fed from a copy of VREF, the schematic's AC figure at 10 kHz at ss
       and 80 C rose from 44.03 to 49.16 dB. The shorter device has 30 % less
       gate area.
     - On the schematic at ss and 80 C, 10 kHz by AC rose from 44.03 to 45.39
       dB at 0.55/16.7.
   * - One of the two filter capacitors on the filter's VREF end
     - It adds 0.8 pF from VREF to VSS, which holds VREF against the supply
       at 1 MHz, while the other still takes the ring's kickback at VCTRL.
     - On the schematic at ss and 80 C, 1 MHz by AC rose from 28.93 to 32.17
       dB, and 10 kHz by 0.02 dB.

The two ring changes alone, with M4 as one unit and the starving length at
16.78 um from a single trim run, were run as a work tree's ``signoff run``
before the amplifier was balanced. They raised every AC figure by 0.72 to 1.35
dB at 10 kHz and 2.76 to 3.03 dB at 1 MHz and every 1 MHz figure with the ring
running by 2.84 to 3.48 dB, but two 10 kHz figures with the ring running fell,
by 0.020 dB at tt and 27 C and 0.039 dB at ff and -25 C, where the readings
carried a residue of about 2 % of their signal. With the ring running its starving
devices stay mostly in deep triode with their drains at VSS, so their coupling
weighs less than at the AC operating point, and the 10 kHz figure follows the
bandgap itself, which the balanced amplifier raised.

What was not run
----------------

* The splits of the moves between the schematic and the extracted block by
  part, which earlier versions of this guide gave for the one-row layout, were
  not run again for this layout.
* No floorplan that reaches the aim of 25000 um2 was drawn, since that needs a
  new floorplan of the bandgap itself.
* The 300 mismatch samples of the guide "Supply rejection with the ring running
  and the spread over 300 samples" were not run again with the balanced
  amplifier.
* The row ``period_jitter`` has no bench, and the rows of the shared rail and of
  the behavioural model stand in ``signoff/pending``.
