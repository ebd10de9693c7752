Bandgap layout results
======================

This guide shows you how the bandgap is laid out, where its area goes, and how
its VREF figures move from the schematic to the layout extracted with wire
resistance. The generator is ``latwick/layout/bandgap.py``, and ``make build``
writes ``build/gds/bandgap.gds`` from ``cells/bandgap_vco.sizes.json``.

Floorplan
---------

The bandgap places the cells that the primitives' sign-off already judges at
the block's own sizes. A channel of met3 trunks, one for each net, runs from
bottom to top between two columns of cells, and every pin reaches its trunk on
a met2 stub straight across the channel.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Column
     - Cells, from the bottom up
     - Pins that face the channel
   * - Left, drawn mirrored
     - the PNP array with C1 and the two C2 units beside it, then the
       resistor array
     - the resistor array's ports, EO and the PNP ring, and the met2 tracks
       below and above the PNP row that carry EC, E3 and the capacitor plates
   * - Right
     - M7, the tail ``mirror_nfet_l2``, the pair ``pair_w10_l3``, M6, the
       load ``mirror_pfet_load``, the mirror ``mirror_pfet_bandgap`` and M5
     - every bus of each cell and its ring's corner

From left to right the trunks carry r1_bottom, emitter3, emitter1, r1_top,
VSS, VREF, bias, tail, startup, load, gate and VDD. VSS and VDD are 2 um wide,
and the ports VDD, VREF and VSS are labelled on their trunks at the top of the
cell. The gate line sits between the load node and VDD, which both follow the
supply, and VREF between VSS and the bias line, for the reason that
`Supply rejection`_ gives.

Area
----

The bandgap measures 244.2 x 103.4 um, or 25243 um2, against the architecture's
budget of about 22000 um2. The figures come from the layout of the commit that
adds this guide.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Area
     - Share
   * - Resistor array
     - 5841 um2
     - 23.1 %
   * - PNP array with B3
     - 665 um2
     - 2.6 %
   * - PMOS mirror, load and tail mirror
     - 3045 um2
     - 12.1 %
   * - Input pair
     - 948 um2
     - 3.8 %
   * - Start-up devices
     - 210 um2
     - 0.8 %
   * - C1 and C2, with their plate tabs
     - 1537 um2
     - 6.1 %
   * - Routing channel
     - 1509 um2
     - 6.0 %
   * - Tracks beside the PNP row and empty space
     - 11487 um2
     - 45.5 %

Half of the outline is empty. The mirror of 124.4 um and the resistor array of
105.2 um set the width of the two columns, while the pair, the tail and the
start-up devices below the mirror are 4 to 30 um wide, and the PNP row is
88 um wide under the resistor array.

Sign-off
--------

``signoff run signoff/bandgap_vco.toml`` judges the cell ``bandgap`` with its
layout and ``parasitics = "rc"``. In the ``.ci/run`` of the commit "Lay out the
ring VCO with stage wires of equal length, catch vco_control_open in LVS, and
hold the ring alone after extraction", the first to reach it, DRC (KLayout and
Magic's full rules), LVS and extraction with wire resistance passed. The layout
check passes with six matched sets, each on one centroid and ringed whole.

Results
-------

The rows ``bandgap_vref_drift``, ``bandgap_vref_psrr_10k``,
``bandgap_vref_psrr_1m`` and ``bandgap_vref_sigma`` hold the bandgap alone,
with VREF loaded by the ring's control filter. They are the project's own
stretch rows and take the specification's bounds. Each figure below is the
worst over the row's temperatures at that corner, from ``signoff sim
signoff/bandgap_vco.toml BENCH --corner C`` on the extracted layout and the same
command with ``--schematic``, run on the working tree of the commit that adds
this guide.

The four rows now stand in ``signoff/block_parts.toml``, and ``make parts`` runs
them outside CI, since they gate nothing. Their benches are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Rows
     - Bench
     - How it measures
   * - ``bandgap_vref_drift``
     - ``bandgap_drift``
     - a DC sweep from -25 to 80 C in 1 C steps, each point against VREF at
       27 C
   * - ``bandgap_vref_psrr_10k``, ``bandgap_vref_psrr_1m``
     - ``bandgap_psrr``
     - AC about the operating point, as the guide "Supply rejection with the
       ring running and the spread over 300 samples" gives in its section
       "Why AC reads lower"
   * - ``bandgap_vref_sigma``
     - ``bandgap_mismatch``
     - the operating point of each mismatch sample, as the same guide gives in
       its section "Mismatch samples that always solve"

The netlist extracted with wire resistance holds thousands of small wire
resistors, and without help a few points of the drift sweep converge to a wrong
solution, from which the sweep goes on, differently at each corner. The bench
therefore has ngspice solve with KLU and with a 1e14 Ohm shunt on every node,
which leaks at most 20 fA a node, and these solve every point at tt, ss and ff.
With M4 of two mirror units the sweep's first point still left the bandgap's
solution at tt and ss, so the sweep starts from nodesets at the block's nominal
solution, as the mismatch benches do.

.. list-table:: The bandgap alone, extracted and on the schematic
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - Row
     - Corner
     - Extracted
     - Schematic
     - Move
   * - bandgap_vref_drift, at most 1 %
     - tt
     - 0.2550 %
     - 0.2467 %
     - +0.0083 points
   * -
     - ss
     - 0.2607 %
     - 0.2521 %
     - +0.0086 points
   * -
     - ff
     - 0.2509 %
     - 0.2424 %
     - +0.0085 points
   * - bandgap_vref_psrr_10k, at least 40 dB
     - tt
     - 45.42 dB at 80 C
     - 47.28 dB at -25 C
     - -1.86 dB
   * -
     - ss
     - 44.78 dB at 80 C
     - 48.41 dB at -25 C
     - -3.63 dB
   * -
     - ff
     - 45.69 dB at -25 C
     - 45.81 dB at -25 C
     - -0.13 dB
   * - bandgap_vref_psrr_1m, at least 20 dB
     - tt
     - 25.78 dB at 80 C
     - 27.57 dB at 80 C
     - -1.80 dB
   * -
     - ss
     - 26.83 dB at 80 C
     - 28.63 dB at 80 C
     - -1.80 dB
   * -
     - ff
     - 24.68 dB at 80 C
     - 26.50 dB at 80 C
     - -1.82 dB
   * - bandgap_vref_sigma, at most 0.01
     - tt
     - 0.00702
     - 0.00849
     - -0.00147
   * -
     - ss
     - 0.00725
     - 0.00873
     - -0.00148
   * -
     - ff
     - 0.00676
     - 0.00820
     - -0.00144

Every row holds after extraction. The drift hardly moves. The rejection moves
by less than a tenth of its bound in the worst case of each corner, but at
single temperatures it moves by more, up to -3.95 dB at 10 kHz (ss, 27 C) and
-3.11 dB at 1 MHz (tt, -25 C), and `Supply rejection`_ explains both. The
spread moves by more than a tenth of its bound, and `Spread`_ says what may
cause it.

Supply rejection
~~~~~~~~~~~~~~~~

The move was taken apart at tt by adding one layout effect at a time to the
schematic and running the body of ``benches/bandgap_psrr.sp`` on each netlist
with plain ngspice and signoff's ngspice settings. The extracted netlists, with
capacitance alone ("c") and with wire resistance ("rc"), came from
``signoff``'s extraction of this layout. The scripts of that study were scratch
work and are not kept in the project, so the table below is its record.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Netlist
     - 10 kHz, -25 C
     - 10 kHz, 80 C
     - 1 MHz, -25 C
     - 1 MHz, 80 C
   * - Schematic
     - 47.28 dB
     - 48.71 dB
     - 31.06 dB
     - 27.57 dB
   * - Mirror, load and tail split into the layout's fingers
     - 48.67 dB
     - 49.27 dB
     - 31.06 dB
     - 27.59 dB
   * - And the extracted diffusion areas and perimeters
     - 48.69 dB
     - 49.22 dB
     - 30.14 dB
     - 27.01 dB
   * - Extracted devices and wire capacitance
     - 45.86 dB
     - 45.43 dB
     - 27.95 dB
     - 25.77 dB
   * - And wire resistance
     - 45.85 dB
     - 45.42 dB
     - 27.95 dB
     - 25.78 dB

Three effects make the move, and wire resistance adds nothing.

* The wire capacitance costs 2.8 to 3.8 dB at 10 kHz. At 10 kHz the gate line
  follows the supply through C1, and every fF from it to a net that does not,
  such as VSS, bias or emitter1, draws a ripple current that the amplifier must
  balance with an input error. An earlier floorplan, with the gate trunk beside
  the bias line and the gate track of C1 between E3 and VREF, lost 4.1 to 5.1
  dB. Moving the gate trunk between the load node and VDD won back 1.3 dB. The
  21 fF from the gate line to VSS remain, and this work has not found where
  along the net they lie.
* The finger split gains 0.6 to 1.4 dB at 10 kHz. Two 2/16 fingers fall in
  another model bin of pfet_01v8 than one 4/16 device, with a threshold 20 to
  30 mV lower and an output conductance 14 to 43 % higher at the bandgap's
  operating point. The tail's 5/2 fingers change its devices by 2 % or less.
* At 1 MHz the diffusion of the drains on the load node and of M3's drains on
  VREF costs 0.6 to 0.9 dB, and the wire capacitance 1.2 to 2.2 dB, most of it
  through the 14 fF between VDD and VREF.

Spread
~~~~~~

The spread falls by about a sixth after extraction. Three causes are possible,
and this work has not separated them. The layout draws each 4/16 mirror unit as
two 2/16 fingers and each 10/2 tail device as two 5/2 fingers, which take the
mismatch parameters of their own model bins. The extracted netlist lists its
devices in another order than the schematic, so the same seeds give other
draws. And a sigma from 40 samples has a standard error of about 11 % of
itself, or about 0.0009 here, so the two spreads lie about 1.6 standard errors
apart.

The balanced amplifier
----------------------

Since the commit "Balance the bandgap's amplifier, trim the starving length and
hang a filter capacitor on VREF", M4 is two mirror units, so that M11 and the
tail carry twice the branch current and each side of the load carries what one
mirror unit carries. The design review's finding L15 gives the reason. The
mirror ``mirror_pfet_bandgap`` is drawn 1:1:2:2 in two rows, 141.3 um wide, and
the sizing chose R3 of 96 units, so that the bandgap measures 259.43 x 103.37
um, or 26816 um2. The figures above and the area table were not run again for
this layout, except the rows below.

``make parts`` gives the bandgap alone as the section `Results`_ names it, on
the work tree of that commit, extracted and on the schematic. The drift bench
now starts from the block's nominal solution, since its plain sweep left the
bandgap's solution at tt and ss with M4 of two units.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - Row
     - Corner
     - Extracted
     - Schematic
     - Move
   * - bandgap_vref_drift, at most 1 %
     - tt
     - 0.2014 %
     - 0.2006 %
     - +0.0008 points
   * -
     - ss
     - 0.2109 %
     - 0.2093 %
     - +0.0016 points
   * -
     - ff
     - 0.1937 %
     - 0.1936 %
     - +0.0001 points
   * - bandgap_vref_psrr_10k, at least 40 dB
     - tt
     - 48.76 dB at 80 C
     - 54.24 dB at 80 C
     - -5.48 dB
   * -
     - ss
     - 47.68 dB at 80 C
     - 53.55 dB at 80 C
     - -5.87 dB
   * -
     - ff
     - 49.92 dB at 80 C
     - 54.76 dB at 80 C
     - -4.84 dB
   * - bandgap_vref_psrr_1m, at least 20 dB
     - tt
     - 28.30 dB at 80 C
     - 30.19 dB at 80 C
     - -1.89 dB
   * -
     - ss
     - 29.52 dB at 80 C
     - 31.40 dB at 80 C
     - -1.88 dB
   * -
     - ff
     - 26.98 dB at 80 C
     - 28.91 dB at 80 C
     - -1.93 dB
   * - bandgap_vref_sigma, at most 0.01
     - tt
     - 0.00715
     - 0.00767
     - -0.00052
   * -
     - ss
     - 0.00740
     - 0.00791
     - -0.00051
   * -
     - ff
     - 0.00688
     - 0.00732
     - -0.00044

Every row holds with a wider margin at 10 kHz than before, 47.68 dB at worst
against 44.78 dB. The wire capacitance now costs 4.8 to 5.9 dB at 10 kHz in
place of up to 3.6 dB, since the balanced amplifier gains more on the schematic
than it keeps against the wiring.

Longer resistor units
---------------------

The resistor array now uses res_xhigh_po_1p41 units of 36.8 um in place of
18.4 um, because the kit's body expression of each unit took more than half
of every transient's time on the extracted block. The guide "CI run time and
budget" gives the profile in its section "Longer resistor units". The sizing
gives R1, R2 and R3 of 2, 10 and 48 units, each group with the resistance that
it had before, and the same starving length of 16.49 um. R1 and R2 no longer
split evenly into two mirrored rows, so the array is one common-centroid row of
60 units with a dummy at each end. It measures 103.55 x 46.88 um in place of
103.55 x 55.54 um, and the bandgap measures 262.03 x 103.37 um, or 27085 um2.

The group resistances and the area of each group are unchanged. The kit's
mismatch of a unit scales with one over the square root of its area, so each
group's spread is the same in the model. In one row every unit stands at the
same height, and the groups share one centroid through their order along the
row. The primitive's 40-sample spreads at ss moved from 0.511 to 0.634 % for R2
against R1 and from 0.485 to 0.584 % for R3 against R1, both through the same
draws of R1, from run L to run R of the guide "CI run time and budget". The
model's 4.64 % over the square root of a unit's area in um2 gives 0.50 % for R2
against R1 in either array, and a sigma from 40 samples has a standard error of
about 11 % of itself. The block's vref_sigma moved from 0.00774 to 0.00695 at
ss in the same two runs. ``make parts`` was not run on this layout, so the
bandgap-alone rows above stand for the array in two rows.

What was not run
----------------

The block rows of the specification stayed on the schematic of ``bandgap_vco``
until the top cell was laid out, and the guide "Whole block layout results"
gives them after extraction. The bandgap's rows above hold the bandgap alone
and gate nothing. The finger and bin effects above were found at tt only.
