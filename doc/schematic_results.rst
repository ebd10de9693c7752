Block results on the schematic
==============================

This page gives you the figures of ``bandgap_vco`` as its schematic met the
specification's rows before the block was laid out, when sign-off judged each
row on the schematic only, as the item ``ROW/schematic``. None of these figures
is signed off. Sign-off now judges the rows on the extracted block, and the
guide "Whole block layout results" gives them beside the schematic.

The run behind every figure
---------------------------

Every figure comes from one ``.ci/run`` on a fresh clone of the commit "Hold
the start-up leakage in the block check and record the block results on the
schematic", with ``signoff`` 1.6c. That run called ``signoff run
signoff/bandgap_vco.toml`` from ``make test``, and its verdict was ``SIGNOFF
OPEN``. You find the values again in
``build/signoff/bandgap_vco/spec/values.csv`` after any ``make test``.

Rows on the schematic
---------------------

Each cell holds the worst value over the temperatures and supplies that the
row names, at one corner. Every row below was met at all three corners.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 16 16

   * - Row
     - Specification
     - tt
     - ss
     - ff
   * - vref_drift
     - at most 1 %
     - 0.247 %
     - 0.252 %
     - 0.243 %
   * - vref_drift_resistor_tc
     - at most 1 %
     - 0.248 %
     - 0.244 %
     - 0.238 %
   * - vref_sigma, 40 samples
     - at most 0.01
     - 0.0080
     - 0.0082
     - 0.0078
   * - vref_psrr_10k
     - at least 40 dB
     - 44.59 dB
     - 44.06 dB
     - 44.34 dB
   * - vref_psrr_1m (stretch)
     - at least 20 dB
     - 27.77 dB
     - 28.85 dB
     - 26.62 dB
   * - freq_drift
     - at most 8 %
     - 1.80 %
     - 1.27 %
     - 2.68 %
   * - freq_drift_resistor_tc
     - at most 8 %
     - 1.02 %
     - 0.41 %
     - 2.00 %
   * - freq_supply
     - at most 2 %
     - 1.00 %
     - 0.93 %
     - 1.06 %
   * - supply_current
     - at most 20 uA
     - 4.71 uA
     - 4.02 uA
     - 5.60 uA
   * - startup_slow
     - at most 1000 us
     - 0 us
     - 0 us
     - 0 us
   * - startup_fast
     - at most 1000 us
     - 18.5 us
     - 24.5 us
     - 13.8 us

The ring runs at 200.3 kHz at tt, 150.1 kHz at ss and 266.2 kHz at ff, at
27 C and 1.8 V.

Rows not judged yet
-------------------

The rail rows need the shared-rail bench with the wake-up timer, and the model
rows need the Verilog-A model, so neither has a figure. period_jitter and
area are stretch rows, and neither was measured, since the jitter bench and
the layout do not exist. ``signoff/pending`` lists each of these rows.

Printed figures
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Start-up leakage into the gate line, worst over -25 to 80 C
     - 2.4 pA
     - 1.9 pA
     - 3.2 pA
   * - Probe R(-25)/R(27) in ``resistor_tc``
     - 1.1351
     - 1.1273
     - 1.1430
   * - Probe R(80)/R(27) in ``resistor_tc``
     - 0.8769
     - 0.8849
     - 0.8689

The block check below holds the leakage under 1 nA at every corner. The
probe ratios lie within 0.1 % of the kit's coefficients written
out by hand, in the test of the resistor_tc bench at tt.

Second measures
---------------

``python3 -m latwick.characterisation.block_check`` ran after the sign-off in
the same ``make test``. It held the drift frequencies and ``freq_drift_pct``
at tt, ss and ff against ngspice's ``meas`` of six periods of the first ring
node, ``vref_drift_pct`` against separate operating points at 27 C and at the
worst temperature of the sweep, and ``idd_ua`` at 1.8 V against ngspice's
average of the supply current, and it held ``startup_leak_na`` under 1 nA.
Its verdict was ``BLOCK CHECK PASS``.
