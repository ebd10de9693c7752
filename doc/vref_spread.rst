VREF spread from its parts
==========================

This guide shows you how the spread of the bandgap's VREF follows from the
measured spreads of its matched parts, and how that sum compares with the
spread that the mismatch bench finds on the whole schematic. You run it as

.. code-block:: sh

   python3 -m latwick.characterisation.vref_spread build/signoff/primitives/report.json

after a ``signoff run signoff/primitives.toml``. The last line is ``VREF
SPREAD PASS``, ``VREF SPREAD FAIL: ...`` with exit status 1, or ``VREF SPREAD
ERROR: ...`` with exit status 2. The command writes its ngspice runs under
``build/scratch_spread/run``, or under the folder that you give with
``--directory``.

Method
------

The command reads six stretch rows of the primitives' sign-off. The report's
spec check names only the worst corner of each stretch row, so the command
takes the value at every corner from ``spec/values.csv``, which the same run
writes beside ``report.json``. It stops with an error when a row is missing
from either file, when the table's value at the worst corner differs from the
report's, or when the report can not be read. A missing row never counts as
zero.

The gains come from one ngspice operating point of the bandgap's schematic at
tt, 27 C and 1.8 V. The command reads VREF, VEB3, the voltage across R1, the
branch currents, gm/Id of each side of the input pair and the resistance of
R1, R2 and R3 from that operating point. It finds the PNP ideality from the
two PNP branches and stops when it lies more than 5 % from the ideality in
the block's sizes. It also stops when R3/(R2+R3) (VEB3 + K dVEB), written out
from the operating point, misses the simulated VREF by more than 1 %.

The command checks the gain from the amplifier input to VREF,
R3/(R2+R3) 2 R2/R1, by a second run. It puts a 1 mV DC source in series with
the gates of the M8 side of the pair, in a copy of the netlist text, and
requires the hand gain to lie within 10 % of the change of VREF per mV. A miss
fails the command. A third run gives gm/Id of one 4/16 load device at the
mirror bench's 0.5 uA, for the note on the load below.

Each term is a relative spread of VREF. The terms at ss and ff take that
corner's measured spreads with the gains of the tt operating point. The
command flags agreement when the root sum of squares lies within 15 % of
vref_sigma on the schematic, and it prints a larger gap as a finding without
failing.

Terms
-----

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Term
     - Measured row
     - Weight
   * - Pair offset
     - ``pair_offset_sigma_w10_l3``
     - the gain R3/(R2+R3) 2 R2/R1 from the amplifier input to VREF
   * - Load M13 against M12
     - ``mirror_sigma_load_d2``
     - divided by gm/Id of one pair side, then the same gain
   * - M2 against M1
     - ``mirror_sigma_bandgap_d2``
     - R3/(R2+R3) K n kT/q, since a current error between the B1 and B2
       branches shifts dVEB by n kT/q times that error
   * - M3 against M2
     - ``mirror_sigma_bandgap_d3``
     - R3/(R2+R3) K dVEB, through the output current
   * - Resistor ratios
     - ``resistor_sigma_bandgap_r2`` and ``resistor_sigma_bandgap_r3``
     - the sensitivities of VREF to a = R2/R1 and b = R3/R1

M3 is two units and M1 and M2 are one unit each. With independent unit errors
the spread of M3 against M2 therefore equals that of M3 against M1, which the
row ``mirror_sigma_bandgap_d3`` measures.

The two resistor ratios share R1, so their errors are correlated. The command
finds the spread of one unit from the measured R2/R1 spread as
sigma_a / sqrt(1/4 + 1/20), gives each of R1, R2 and R3 the error of its own
group, the unit spread over the square root of its units, and weighs each group
by its sensitivity. The sensitivity of ln VREF to ln a is
-a/(a+b) + 2 a dVEB / (VEB3 + 2 a dVEB), and that to ln b is a/(a+b). R1
enters both. At tt the unit spread of 0.989 % gives 0.505 % for R3/R1, against
the 0.467 % measured.

Result
------

The spreads come from the ``signoff run signoff/primitives.toml`` of the
working tree before the commit that adds this guide, over 40 mismatch samples
on the extracted primitives. Their mirror units are two 2/16 fingers, of the
same area as the schematic's 4/16 devices. The gains come from the operating
point of the command.
vref_sigma is the spread over 40 samples of the whole schematic, from the guide
"Block results on the schematic", section "Rows on the schematic".

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Quantity at tt, 27 C, 1.8 V
     - Value
   * - VREF
     - 1.00126 V
   * - VEB3
     - 666.82 mV
   * - dVEB across R1
     - 53.924 mV
   * - Ideality n, from the two PNP branches
     - 1.0123
   * - gm/Id of one pair side, at 0.232 uA
     - 25.15 /V
   * - R1
     - 108.87 kOhm
   * - R2
     - 544.31 kOhm
   * - R3
     - 2667.57 kOhm
   * - Gain from the amplifier input to VREF, by hand
     - 8.305
   * - Gain from the run with 1 mV on the M8 gates
     - 8.775

The hand gain lies 5.4 % below the simulated one, within the 10 % of the
check. The hand gain leaves out the fall of VEB3 with the current in B3, which
the offset run shows as 0.644 mV per mV of offset. The pair and load terms
therefore read about 5 % low.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term, % of VREF
     - tt
     - ss
     - ff
   * - Pair offset
     - 0.434
     - 0.434
     - 0.434
   * - Load M13 against M12
     - 0.345
     - 0.341
     - 0.349
   * - M2 against M1
     - 0.189
     - 0.187
     - 0.191
   * - M3 against M2
     - 0.260
     - 0.257
     - 0.263
   * - Resistor ratios
     - 0.230
     - 0.230
     - 0.230
   * - Root sum of squares
     - 0.681
     - 0.677
     - 0.684
   * - vref_sigma on the schematic
     - 0.80
     - 0.82
     - 0.78
   * - Root sum against vref_sigma
     - -14.9 %
     - -17.4 %
     - -12.3 %
   * - Within 15 %
     - yes
     - no
     - yes

The largest term is the pair offset at every corner. The root sum agrees with
vref_sigma on the schematic within 15 % at tt and ff, and falls 17.4 % short at
ss, which is a finding. At tt it is only just inside.

Two effects that the root sum leaves out close most of the gap, and the command
prints both beside it.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Sum, % of VREF
     - tt
     - ss
     - ff
   * - Root sum of squares
     - 0.681
     - 0.677
     - 0.684
   * - With the error of M2 shared by the two mirror terms
     - 0.733
     - 0.728
     - 0.737
   * - And with the load at its bias in the block
     - 0.801
     - 0.795
     - 0.806
   * - Against vref_sigma
     - +0.1 %
     - -3.0 %
     - +3.4 %

The terms of M2 against M1 and of M3 against M2 both fall with M2's own error,
so they are correlated. The variance of their sum gains twice the product of
their weights times the variance of M2 alone, which is half the measured
variance of M2 against M1.

The load row was measured at the bench's 0.5 uA a side, where a 4/16 load
device has a gm/Id of 7.74 /V. In the block each side carries 0.232 uA and M12
has a gm/Id of 10.61 /V. Scaled by that ratio, the load term becomes 0.473 % at
tt and the largest term. The scaling holds the threshold term only.

The command leaves out these parts of the spread.

* The IS mismatch of the PNPs. At 0.2 % a unit, B1 against B2 gives 0.046 % of
  VREF by the same weight as the term of M2 against M1. B3 enters without the
  gain K and gives less still.
* The tail mirror M10 and M11 and the bias branch M4. They set the tail
  current that both sides of the pair share, so their errors reach VREF only
  at second order.
* The start-up devices, which are off once the core runs.
* The change of VEB3 with the output current, which sets the 5.4 % between
  the hand gain and the simulated gain.

A sigma from 40 samples has a standard error of about 11 % of itself, both in
the measured rows and in vref_sigma. The seeds are the same at every corner, so
the three corners are not independent draws. The gap of 17.4 % at ss is about
1.6 times the standard error of vref_sigma alone.

With the amplifier balanced
---------------------------

Since the commit "Balance the bandgap's amplifier, trim the starving length and
hang a filter capacitor on VREF", M4 is two mirror units and each side of the
pair and of the load carries about 0.46 uA, the load's bias on the mirror
bench. The command, run on that commit's work tree against the primitives'
sign-off of the same tree, gives these sums. vref_sigma on the schematic comes
from ``signoff sim signoff/bandgap_vco.toml mismatch --schematic`` on the same
cells, as the guide "Whole block layout results" gives it in its section "Rows
before and after extraction".

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Sum, % of VREF
     - tt
     - ss
     - ff
   * - Root sum of squares
     - 0.699
     - 0.695
     - 0.703
   * - With the error of M2 shared by the two mirror terms
     - 0.755
     - 0.750
     - 0.760
   * - And with the load at its bias in the block
     - 0.760
     - 0.755
     - 0.764
   * - vref_sigma on the schematic
     - 0.745
     - 0.773
     - 0.713
   * - Root sum against vref_sigma
     - -6.1 %
     - -10.0 %
     - -1.4 %

The root sum now agrees with vref_sigma within 15 % at every corner. The load
term barely changes with its bias, since M12's gm/Id in the block, 8.00 /V, lies
close to the bench's 7.74 /V, and the pair offset, 0.432 %, stays the largest
term. The gain from the amplifier input to VREF reads 8.275 by hand against
8.781 from the offset run, 5.8 % apart.
