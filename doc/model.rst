Behavioural model
=================

This guide shows the Verilog-A model of the block beside the extracted block,
at every point of the model bench and every corner, and how the model was
fitted. The README, section "Behavioural model", tells you how to load the
model and place it in a deck.

Runs behind the figures
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Run
     - Commit
     - What was run
   * - F
     - "Hold a Verilog-A model of the block against the extracted block,
       fitted by least squares at five points", in its work tree
     - ``signoff sim signoff/bandgap_vco.toml model`` on three processors,
       whose block figures at the five fit points ``make model-fit`` took into
       ``model/bandgap_vco_figures.csv``
   * - M
     - the same work tree, with the fitted coefficients compiled in
     - ``signoff sim signoff/bandgap_vco.toml model`` on three processors

How the model is fitted
-----------------------

At each corner, VREF, the frequency and the block's supply current are each
fitted as offset + slope dT + curve dT^2 + supply dV about 27 C and 1.8 V, by
least squares over five points of the extracted block: -25, 27 and 80 C at
1.8 V and 27 C at 1.71 and 1.89 V. VREF's output resistance is the fall of
VREF under a 10 nA load at 27 C and 1.8 V. The model bench also runs three
points that the fit does not use, 0 and 55 C at 1.8 V and 80 C at 1.75 V, and
prints the worst error of each group, so that a fit that only reproduces its
own points shows.

Model and block side by side
----------------------------

Each pair gives the block, then the model, in run M. VREF and the frequency of
the block are taken over five whole ring periods from 10 us, as the current
bench takes them, and those of the model over five whole CLK periods from 5 us.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 22 22 20

   * - Corner
     - Point
     - Group
     - VREF
     - Frequency
     - Current
   * - tt
     - -25 C, 1.8 V
     - fit
     - 1.00010, 1.00010 V
     - 202.286, 202.292 kHz
     - 4.434, 4.434 uA
   * -
     - 27 C, 1.8 V
     - fit
     - 1.00124, 1.00123 V
     - 199.403, 199.212 kHz
     - 5.062, 5.071 uA
   * -
     - 80 C, 1.8 V
     - fit
     - 0.99923, 0.99923 V
     - 197.669, 197.687 kHz
     - 5.792, 5.792 uA
   * -
     - 27 C, 1.71 V
     - fit
     - 1.00115, 1.00116 V
     - 200.169, 200.274 kHz
     - 4.983, 4.978 uA
   * -
     - 27 C, 1.89 V
     - fit
     - 1.00130, 1.00131 V
     - 197.979, 198.100 kHz
     - 5.168, 5.163 uA
   * -
     - 0 C, 1.8 V
     - held
     - 1.00107, 1.00103 V
     - 200.705, 200.607 kHz
     - 4.688, 4.731 uA
   * -
     - 55 C, 1.8 V
     - held
     - 1.00056, 1.00057 V
     - 198.421, 198.156 kHz
     - 5.481, 5.443 uA
   * -
     - 80 C, 1.75 V
     - held
     - 0.99923, 0.99919 V
     - 198.657, 198.261 kHz
     - 5.834, 5.741 uA
   * - ss
     - -25 C, 1.8 V
     - fit
     - 1.00092, 1.00092 V
     - 149.024, 149.012 kHz
     - 3.732, 3.732 uA
   * -
     - 27 C, 1.8 V
     - fit
     - 1.00196, 1.00195 V
     - 147.911, 147.785 kHz
     - 4.341, 4.355 uA
   * -
     - 80 C, 1.8 V
     - fit
     - 0.99985, 0.99985 V
     - 147.196, 147.212 kHz
     - 5.036, 5.036 uA
   * -
     - 27 C, 1.71 V
     - fit
     - 1.00187, 1.00188 V
     - 148.413, 148.483 kHz
     - 4.264, 4.257 uA
   * -
     - 27 C, 1.89 V
     - fit
     - 1.00201, 1.00201 V
     - 147.004, 147.067 kHz
     - 4.460, 4.453 uA
   * -
     - 0 C, 1.8 V
     - held
     - 1.00190, 1.00180 V
     - 148.452, 148.358 kHz
     - 4.040, 4.026 uA
   * -
     - 55 C, 1.8 V
     - held
     - 1.00123, 1.00123 V
     - 147.530, 147.376 kHz
     - 4.696, 4.709 uA
   * -
     - 80 C, 1.75 V
     - held
     - 0.99979, 0.99981 V
     - 147.839, 147.600 kHz
     - 4.990, 4.981 uA
   * - ff
     - -25 C, 1.8 V
     - fit
     - 0.99922, 0.99922 V
     - 272.657, 272.618 kHz
     - 5.165, 5.165 uA
   * -
     - 27 C, 1.8 V
     - fit
     - 1.00051, 1.00046 V
     - 266.961, 266.368 kHz
     - 6.203, 6.139 uA
   * -
     - 80 C, 1.8 V
     - fit
     - 0.99852, 0.99852 V
     - 262.698, 262.703 kHz
     - 6.944, 6.944 uA
   * -
     - 27 C, 1.71 V
     - fit
     - 1.00035, 1.00038 V
     - 267.838, 268.141 kHz
     - 6.064, 6.096 uA
   * -
     - 27 C, 1.89 V
     - fit
     - 1.00052, 1.00054 V
     - 264.344, 264.586 kHz
     - 6.148, 6.181 uA
   * -
     - 0 C, 1.8 V
     - held
     - 1.00024, 1.00021 V
     - 269.649, 269.360 kHz
     - 5.788, 5.656 uA
   * -
     - 55 C, 1.8 V
     - held
     - 0.99982, 0.99984 V
     - 264.536, 264.116 kHz
     - 6.633, 6.587 uA
   * -
     - 80 C, 1.75 V
     - held
     - 0.99845, 0.99847 V
     - 264.326, 263.669 kHz
     - 6.942, 6.920 uA

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss
     - ff
     - Bound
   * - model_vref, worst
     - 0.0042 %
     - 0.0103 %
     - 0.0048 %
     - at most 2 %
   * - model_freq, worst
     - 0.199 %
     - 0.162 %
     - 0.249 %
     - at most 2 %
   * - frequency at the fit points, worst
     - 0.096 %
     - 0.085 %
     - 0.222 %
     -
   * - frequency at the held points, worst
     - 0.199 %
     - 0.162 %
     - 0.249 %
     -
   * - current, worst, printed only
     - 1.59 %
     - 0.36 %
     - 2.28 %
     -
   * - VREF's output resistance
     - 489.9 kOhm
     - 549.9 kOhm
     - 406.8 kOhm
     -

The held points miss by about twice as much as the fit points, and the worst
of them, 80 C at 1.75 V, is where the supply step and the temperature step
meet, which the fit leaves out as a cross term. The fit points themselves miss
by up to 0.22 %, the size of the block's own window scatter of the frequency
at ff, which the guide "CI run time and budget" gives. The current moves by up
to 4 % from one window to the next at ff, so its fit is as good as its figures.

What the bench costs
--------------------

Run A1 of the guide "CI run time and budget", a fresh-clone ``.ci/run`` of the
commit that adds the model, pinned to two processors, counted 81, 74 and 98 CPU
seconds at tt, ss and ff, 252 in all, against the model bench's share of 263 in
that guide's section "Budget for the benches to come". Nearly all of it is the
eight transients of the extracted block, and the model's own runs take about a
second.

Checks
------

``python3 -m latwick.characterisation.block_check`` runs a plain deck of the
compiled model at 27 C and 1.8 V at each corner and times five CLK periods from
5 us with ngspice's ``meas``. In run M the bench's model frequency and VREF
agree with it to the printed digits at every corner, against the bound of
0.1 %.
