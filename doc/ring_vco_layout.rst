Ring VCO layout results
=======================

This guide shows you how the ring VCO is laid out, where its area goes, and how
its frequency moves from the schematic to the layout extracted with wire
resistance. The generator is ``latwick/layout/ring_vco.py``, and ``make build``
writes ``build/gds/ring_vco.gds`` from ``cells/bandgap_vco.sizes.json``.

Floorplan
---------

One stage cell holds the starving NMOS MS, standing under the stage's 15.5 x
15.5 um MIM load, and the switches MN and MP at the load's lower edge, each in
a ring of its own. The cell is placed five times in a row, so the five stages
are drawn alike. The row holds them in the order 5, 1, 4, 2, 3, which keeps
every stage wire within two stage pitches, and each wire runs in a channel
under the row and ends in a hairpin that brings all five to 44.7 um. The branch
of ring5 to the Schmitt trigger lies outside that length.

The Schmitt trigger and the buffer stand left of the row in two columns around
a channel of met3 trunks, and CLK, VDD and VSS leave on met3 at the top left.
The filter's two 20 x 20 um MIM units stand right of the row over the filter
resistor array, which lies on its side under them, and VREF enters on met3 at
the right end, as far from CLK as the cell allows. One p-tap ring on VSS
surrounds everything. Under each MIM lie only its own nets, VDD, VSS, the
control net and, under the filter, VREF, as a test of the generator checks.

Area
----

The ring VCO measures 155.41 x 30.03 um, or 4667 um2, against the
architecture's budget of about 6000 um2. ``python3 -m latwick.layout.ring_vco``
prints this table for the layout of the commit that adds this guide.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Area
     - Share
   * - Load MIMs
     - 1641.8 um2
     - 35.2 %
   * - Filter MIMs
     - 1024.8 um2
     - 22.0 %
   * - Spacing, straps and ports
     - 627.9 um2
     - 13.5 %
   * - Schmitt trigger and buffer
     - 285.3 um2
     - 6.1 %
   * - Stage wire channel
     - 284.4 um2
     - 6.1 %
   * - Guard ring
     - 243.0 um2
     - 5.2 %
   * - Left trunk channel
     - 229.7 um2
     - 4.9 %
   * - Switches MN and MP
     - 189.0 um2
     - 4.1 %
   * - Starving devices outside the MIMs
     - 132.5 um2
     - 2.8 %
   * - Resistor array outside the MIMs
     - 8.7 um2
     - 0.2 %

The MIMs also cover another 767.2 um2 of starving devices and resistor array.

Sign-off
--------

``signoff run signoff/bandgap_vco.toml`` judges the cell ``ring_vco`` with its
layout and ``parasitics = "rc"``. The planted fault ``vco_control_open`` leaves a
0.5 um gap in the met2 control line between the stages and the filter. In the
``.ci/run`` of the commit that adds this guide, DRC, LVS and extraction with wire
resistance passed, and LVS failed on the planted fault. The layout check passes
with the filter array as a matched set of one group. It also finds the 25
rings that ``cells/ring_vco.rings.toml`` lists under 13 names, the outer ring,
the filter array's and one for each device, each marked, closed, contacted on
all four sides and joined to its net. The planted fault ``vco_outer_ring_removed``
draws the cell without its outer ring, and ``make layout-check`` must report
that listed ring missing.

Results
-------

The rows ``ring_freq_drift`` and ``ring_freq_supply`` hold the ring alone, with
VREF from a bench source set to the bandgap's VREF at 27 C for the run's corner.
They are the project's own stretch rows and take the specification's bounds of
freq_drift and freq_supply. The figures come from ``signoff sim
signoff/bandgap_vco.toml BENCH --corner C`` on the extracted layout and the same
command with ``--schematic``, run on the working tree of the commit that adds
this guide. The reference level comes from the extracted bandgap in the first
and from the bandgap's schematic in the second, 1.0011 against 1.0013 V at tt.

Both rows now stand in ``signoff/block_parts.toml``, and ``make parts`` runs
them outside CI, since they gate nothing. The benches there start the ring at
its operating point and measure five whole periods, as the guide "CI run time
and budget" describes, so a new run gives figures that differ from the table
below by the scatter that guide gives.

.. list-table::
   :header-rows: 1
   :widths: 34 10 18 18 20

   * - Figure
     - Corner
     - Extracted
     - Schematic
     - Move
   * - Frequency at 27 C and 1.8 V, printed only
     - tt
     - 184.18 kHz
     - 200.30 kHz
     - -8.05 %
   * -
     - ss
     - 139.32 kHz
     - 150.15 kHz
     - -7.21 %
   * -
     - ff
     - 242.30 kHz
     - 266.37 kHz
     - -9.04 %
   * - ring_freq_drift, at most 8 %
     - tt
     - 2.040 %
     - 2.087 %
     - -0.047 points
   * -
     - ss
     - 1.445 %
     - 1.509 %
     - -0.064 points
   * -
     - ff
     - 2.840 %
     - 2.856 %
     - -0.016 points
   * - ring_freq_supply, at most 2 %, worst of -25, 27 and 80 C
     - tt
     - 1.024 % at 80 C
     - 1.063 % at 80 C
     - -0.038 points
   * -
     - ss
     - 0.940 % at 80 C
     - 0.993 % at 80 C
     - -0.053 points
   * -
     - ff
     - 1.048 % at 80 C
     - 1.153 % at 80 C
     - -0.104 points

Every row holds after extraction, and no row moves by a tenth of its bound.
The frequency falls by 7 to 9 % and has no bound of its own.

Frequency against wire capacitance
----------------------------------

With f = I / (N C dV), and the same starving current and swing in both
netlists, the wiring scales the frequency by C / (C + dC), where C is a stage's
load and dC the wire capacitance that the extraction adds to a ring node. The
sizing gives a load of 495 fF per stage, and the extraction of this layout adds
42.6, 40.7, 41.0, 40.8 and 46.8 fF to ring1 to ring5, 42.4 fF on average.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity at tt, 27 C, 1.8 V
     - Value
   * - Shift by hand, 495 / (495 + 42.4) - 1
     - -7.9 %
   * - Shift measured, 184.18 / 200.30 - 1
     - -8.05 %

The measured shift lies within 2 % of the hand shift. ``python3 -m latwick.characterisation.ring_capacitance``
makes the same comparison in ``make test`` and fails when the measured shift
lies more than 30 % from the hand shift. The hand figure leaves out the gate
and junction capacitance of the devices on each node, which both netlists
share, and the drain diffusion that only the extraction gives, which pulls the
measured shift a little beyond the hand one.
