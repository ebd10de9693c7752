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
mirror, and reaches 19.1 um past the bandgap's right edge. Its filter stands
over the right end of its stages, so that it is 113.01 x 50.73 um, as the guide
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

The block measures 264.57 x 107.37 um, or 28406 um2, within the specification's
stretch row ``area`` of at most 30000 um2. The figures come from the layout of
the commit "Read the 1 MHz rejection from its own pair of runs at 30 mV, narrow
VREF's met4 run, and name the ring's sizing in the review". The layout before
the ring moved into the bandgap's corner measured 246.41 x 141.40 um, or 34841
um2, with the ring above the bandgap.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Area
     - Share
   * - Bandgap, with the ring's 4766.1 um2 inside it
     - 25242.8 um2
     - 88.9 %
   * - Ring VCO past the bandgap's right edge
     - 966.9 um2
     - 3.4 %
   * - Strip under the bandgap's floor, for the supply straps and CLK
     - 1058.3 um2
     - 3.7 %
   * - Space right of the bandgap above the ring, and VREF's drop
     - 1137.6 um2
     - 4.0 %

The block misses the aim of 25000 um2 by 13.6 %. The bandgap alone takes 25243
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
signoff/bandgap_vco.toml`` on the commit "Read the 1 MHz rejection from its own
pair of runs at 30 mV, narrow VREF's met4 run, and name the ring's sizing in the
review", run in a work tree on eight processors, whose specification phase
ended ``OPEN`` on the pending rows alone. The figures before extraction come from
``signoff sim signoff/bandgap_vco.toml BENCH --schematic`` for each bench on the
commit before it, whose cells are the same, and for psrr and psrr_ac on the same
commit.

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
     - 0.255 %
     - +0.008 points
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
     - 0.0077
     - -0.0002
   * -
     -
     - ss
     - 0.0082
     - 0.0080
     - -0.0002
   * -
     -
     - ff
     - 0.0076
     - 0.0074
     - -0.0003
   * - vref_psrr_10k
     - at least 40 dB
     - tt
     - 46.97 dB
     - 44.65 dB
     - -2.32 dB
   * -
     -
     - ss
     - 47.97 dB
     - 44.06 dB
     - -3.90 dB
   * -
     -
     - ff
     - 45.46 dB
     - 45.19 dB
     - -0.27 dB
   * - freq_drift
     - at most 8 %
     - tt
     - 1.90 %
     - 1.85 %
     - -0.05 points
   * -
     -
     - ss
     - 1.31 %
     - 1.28 %
     - -0.03 points
   * -
     -
     - ff
     - 2.80 %
     - 2.52 %
     - -0.28 points
   * - freq_supply
     - at most 2 %
     - tt
     - 0.97 %
     - 0.92 %
     - -0.05 points
   * -
     -
     - ss
     - 0.93 %
     - 0.88 %
     - -0.05 points
   * -
     -
     - ff
     - 1.12 %
     - 1.02 %
     - -0.10 points
   * - supply_current
     - at most 20 uA
     - tt
     - 4.67 uA
     - 4.82 uA
     - +3.2 %
   * -
     -
     - ss
     - 4.01 uA
     - 4.09 uA
     - +2.1 %
   * -
     -
     - ff
     - 5.79 uA
     - 5.69 uA
     - -1.6 %
   * - vref_psrr_1m
     - at least 20 dB
     - tt
     - 27.57 dB
     - 26.71 dB
     - -0.86 dB
   * -
     -
     - ss
     - 28.64 dB
     - 26.86 dB
     - -1.77 dB
   * -
     -
     - ff
     - 26.47 dB
     - 24.68 dB
     - -1.79 dB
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
     - 17.6 us
     - 19.9 us
     - +2.4 us
   * -
     -
     - ss
     - 23.2 us
     - 26.1 us
     - +2.8 us
   * -
     -
     - ff
     - 13.0 us
     - 15.1 us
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
     - 0.257 %
     - 0.250 %
     - -0.007 points
   * -
     -
     - ff
     - 0.251 %
     - 0.244 %
     - -0.007 points
   * - freq_drift_resistor_tc
     - at most 8 %
     - tt
     - 1.08 %
     - 1.07 %
     - -0.01 points
   * -
     -
     - ss
     - 0.39 %
     - 0.39 %
     - +0.00 points
   * -
     -
     - ff
     - 2.02 %
     - 1.84 %
     - -0.18 points
   * - vref_psrr_ac_10k
     - at least 40 dB
     - tt
     - 44.53 dB
     - 41.69 dB
     - -2.85 dB
   * -
     -
     - ss
     - 44.00 dB
     - 40.83 dB
     - -3.17 dB
   * -
     -
     - ff
     - 44.32 dB
     - 42.60 dB
     - -1.72 dB
   * - vref_psrr_ac_1m
     - at least 20 dB
     - tt
     - 27.75 dB
     - 25.84 dB
     - -1.91 dB
   * -
     -
     - ss
     - 28.84 dB
     - 26.94 dB
     - -1.90 dB
   * -
     -
     - ff
     - 26.60 dB
     - 24.66 dB
     - -1.94 dB

Every row is met at every corner before and after extraction. The rejection at
10 kHz with the ring running falls by 0.3 to 3.9 dB on extraction, the most at
ss, and by AC by 1.7 to 3.2 dB, through the wire capacitance of the bandgap's
gate line that the guide "Bandgap layout results" traces. The figures at 1 MHz
fall by 0.9 to 1.9 dB. vref_drift rises by 0.008 points, supply_current moves by
-1.6 to +3.2 %, and startup_fast rises by 2.1 to 2.8 us, as the ring runs 7.5 to
9.3 % slower after extraction. The frequency moves are those of the guide "Ring
VCO layout results".

Rows before and after the new floorplan
---------------------------------------

The figures before come from the block sign-off of run F of the guide "CI run
time and budget", the fresh-clone ``.ci/run`` of the commit "Name the design
review's findings L7 to L9 and L13 with their covers, and give the rejection and
spread figures with the runs behind them", with the ring above the bandgap at
184 kHz. The figures after are those of the section above. Every binding row
is met at every corner in both.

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
     - 0.255 %
     - +0.001 points
   * -
     -
     - ss
     - 0.261 %
     - 0.260 %
     - 0.000 points
   * -
     -
     - ff
     - 0.250 %
     - 0.251 %
     - +0.001 points
   * - vref_sigma
     - at most 0.01
     - tt
     - 0.0060
     - 0.0077
     - +0.0017
   * -
     -
     - ss
     - 0.0062
     - 0.0080
     - +0.0018
   * -
     -
     - ff
     - 0.0058
     - 0.0074
     - +0.0015
   * - vref_psrr_10k
     - at least 40 dB
     - tt
     - 44.75 dB
     - 44.65 dB
     - -0.10 dB
   * -
     -
     - ss
     - 44.09 dB
     - 44.06 dB
     - -0.02 dB
   * -
     -
     - ff
     - 45.28 dB
     - 45.19 dB
     - -0.09 dB
   * - freq_drift
     - at most 8 %
     - tt
     - 1.86 %
     - 1.85 %
     - -0.01 points
   * -
     -
     - ss
     - 1.25 %
     - 1.28 %
     - +0.03 points
   * -
     -
     - ff
     - 2.60 %
     - 2.52 %
     - -0.08 points
   * - freq_supply
     - at most 2 %
     - tt
     - 0.90 %
     - 0.92 %
     - +0.02 points
   * -
     -
     - ss
     - 0.82 %
     - 0.88 %
     - +0.06 points
   * -
     -
     - ff
     - 0.95 %
     - 1.02 %
     - +0.06 points
   * - supply_current
     - at most 20 uA
     - tt
     - 4.76 uA
     - 4.82 uA
     - +1.2 %
   * -
     -
     - ss
     - 4.08 uA
     - 4.09 uA
     - +0.4 %
   * -
     -
     - ff
     - 5.66 uA
     - 5.69 uA
     - +0.6 %
   * - vref_psrr_1m
     - at least 20 dB
     - tt
     - 25.80 dB
     - 26.71 dB
     - +0.90 dB
   * -
     -
     - ss
     - 26.87 dB
     - 26.86 dB
     - 0.00 dB
   * -
     -
     - ff
     - 24.68 dB
     - 24.68 dB
     - 0.00 dB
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
     - 19.9 us
     - -1.1 us
   * -
     -
     - ss
     - 27.5 us
     - 26.1 us
     - -1.4 us
   * -
     -
     - ff
     - 15.9 us
     - 15.1 us
     - -0.8 us
   * - vref_drift_resistor_tc
     - at most 1 %
     - tt
     - 0.248 %
     - 0.248 %
     - +0.000 points
   * -
     -
     - ss
     - 0.250 %
     - 0.250 %
     - 0.000 points
   * -
     -
     - ff
     - 0.244 %
     - 0.244 %
     - +0.000 points
   * - freq_drift_resistor_tc
     - at most 8 %
     - tt
     - 0.98 %
     - 1.07 %
     - +0.09 points
   * -
     -
     - ss
     - 0.36 %
     - 0.39 %
     - +0.02 points
   * -
     -
     - ff
     - 1.94 %
     - 1.84 %
     - -0.10 points
   * - vref_psrr_ac_10k
     - at least 40 dB
     - tt
     - 41.74 dB
     - 41.69 dB
     - -0.05 dB
   * -
     -
     - ss
     - 40.88 dB
     - 40.83 dB
     - -0.05 dB
   * -
     -
     - ff
     - 42.65 dB
     - 42.60 dB
     - -0.05 dB
   * - vref_psrr_ac_1m
     - at least 20 dB
     - tt
     - 25.85 dB
     - 25.84 dB
     - -0.01 dB
   * -
     -
     - ss
     - 26.95 dB
     - 26.94 dB
     - -0.01 dB
   * -
     -
     - ff
     - 24.68 dB
     - 24.66 dB
     - -0.02 dB

The project's own rows ``ring_frequency`` and ``area`` are met: 201.63 kHz at
tt, and 28406 um2.

Moves beyond the scatter
~~~~~~~~~~~~~~~~~~~~~~~~

The guide "CI run time and budget" gives, in its section "Scatter of a settled
transient", how far a figure moves from one window of five periods to the next
with no change to the block: up to 0.07 % in frequency and 3.6 % in the average
current. The drift bench's VREF and the AC figures are operating points and
repeat exactly. Against that, these rows moved.

* vref_sigma rises from 0.0060 to 0.0077 at tt, and by as much at ss and ff.
  signoff seeds each sample by its number, and the new layout lists its devices
  in another order, so the same 40 seeds draw other mismatch. Over 300 samples
  the extracted spread was 0.00730 at tt, as the guide "Supply rejection with the
  ring running and the spread over 300 samples" gives, and the new figure lies
  within one standard error of a 40-sample draw from it, 11 % of itself.
* startup_fast falls by 0.8 to 1.4 us, where the fast run repeats exactly, as
  the ring, now 9.5 % faster, settles sooner.
* vref_psrr_1m rises by 0.90 dB at tt and 80 C and 0.40 dB at tt and 27 C, where
  the ring's fifth harmonic lies near 1 MHz. The bench now drives that tone at
  30 mV and reads it from its own pair of runs, so the ring's kick weighs a third
  as much in the reading.
* vref_psrr_10k and the AC rows, which repeat exactly, move by a few hundredths
  of a dB, which the next section traces.

freq_drift, freq_supply and their resistor_tc rows move by up to 0.10 points and
supply_current by up to 1.3 %, within the scatter of about 0.1 points and 3.6 %.
The ring now runs at 200 kHz from a 1.5 % wider starving device and loads 8 %
smaller, as the guide "Ring VCO layout results" shows.

Rejection against the runs before
---------------------------------

The new floorplan was to lose no rejection. The table below gives every figure
and its move against the AC figures of run P2 of the guide "Supply rejection with
the ring running and the spread over 300 samples", whose layout differs from the
one the review named only by the ring marks, and against the figures with the
ring running of run F.

.. list-table:: Rejection after the new floorplan, and its move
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
     - 45.35 dB, +0.022
     - 27.96 dB, -0.019
     - 42.73 dB, -0.027
     - 27.95 dB, -0.017
   * - tt
     - 27 C
     - 45.29 dB, -0.021
     - 27.24 dB, +0.401
     - 42.14 dB, +0.402
     - 26.84 dB, -0.002
   * - tt
     - 80 C
     - 44.65 dB, -0.096
     - 26.71 dB, +0.904
     - 41.69 dB, -0.055
     - 25.84 dB, -0.013
   * - ss
     - -25 C
     - 45.02 dB, -0.067
     - 29.14 dB, -0.010
     - 42.29 dB, -0.031
     - 29.19 dB, -0.011
   * - ss
     - 27 C
     - 44.75 dB, -0.068
     - 27.97 dB, -0.007
     - 41.43 dB, -0.035
     - 28.03 dB, -0.009
   * - ss
     - 80 C
     - 44.06 dB, -0.024
     - 26.86 dB, -0.005
     - 40.83 dB, -0.047
     - 26.94 dB, -0.006
   * - ff
     - -25 C
     - 45.19 dB, -0.107
     - 26.71 dB, +0.008
     - 43.09 dB, -0.039
     - 26.59 dB, -0.022
   * - ff
     - 27 C
     - 45.64 dB, -0.035
     - 25.64 dB, 0.000
     - 42.89 dB, -0.157
     - 25.56 dB, -0.021
   * - ff
     - 80 C
     - 45.25 dB, -0.036
     - 24.68 dB, -0.001
     - 42.60 dB, -0.050
     - 24.66 dB, -0.018

At ss and 80 C, where vref_psrr_ac_10k keeps the least margin, AC runs outside
sign-off split the fall. The new floorplan with the old sizes read 40.876 dB
against 40.879 dB before. With the new sizes and the starving width held at
0.65 um it read 40.867 dB, and with the new width of 0.66 um 40.825 dB, before
VREF's met4 run was narrowed to 0.3 um, which gained 0.007 dB. The falls thus
come from tuning the ring to 200 kHz, its wider starving devices first and its
smaller loads second, and not from the floorplan. Every row still holds, the
binding AC row at ss and 80 C by 0.83 dB.

What was not run
----------------

* The splits of the moves between the schematic and the extracted block by
  part, which earlier versions of this guide gave for the one-row layout, were
  not run again for this layout.
* No floorplan that reaches the aim of 25000 um2 was drawn, since that needs a
  new floorplan of the bandgap itself.
* The row ``period_jitter`` has no bench, and the rows of the shared rail and of
  the behavioural model stand in ``signoff/pending``.
