Corner crossings, loop stability and a supply dip
=================================================

This guide tells you how the block behaves where the specification's ranges
meet in ways that the three sign-off corners never join, how the bandgap's loop
answers a step, and how the block comes back from a dip in its supply. None of
it runs in CI. Every figure here comes after extraction with ``parasitics =
"rc"``, from the runs named in the section `Runs behind the figures`_.

Running the study
-----------------

``make crossings`` runs the shortest bench of each block and the primitives'
benches at every case below, the step of the section `Loop stability after
extraction`_ and the dip of the section `Supply dip`_, each with ``signoff
sim``. It then runs ``python3 -m latwick.studies.crossings build/signoff``,
which prints the whole block at each crossing, the step responses and the
supply dips. The command ends with ``CROSSINGS PASS`` or ``CROSSINGS FAIL``,
and it fails where a run is missing or garbled, or shows a ring that stops, a
VREF that does not settle, a current over the specification's 20 uA or a dip
that the block does not come back from.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block
     - Bench
     - Rows that the bench judges
   * - ``bandgap``
     - ``bandgap_drift``, a DC sweep from -25 to 80 C at the case's supply
     - the project's stretch row ``bandgap_vref_drift``
   * - ``ring_vco``
     - ``ring_supply``, 1.71, 1.8 and 1.89 V at -25, 27 and 80 C
     - the project's stretch row ``ring_freq_supply``
   * - ``bandgap_vco``
     - ``current``, one 64 us transient at each of -25, 27 and 80 C and
       1.71, 1.8 and 1.89 V
     - ``supply_current``, and by the study whether the ring runs and VREF
       settles
   * - the primitives
     - ``pnp_array``, ``mirror``, ``resistor_array`` and ``pair`` at the
       case's temperature
     - ``pnp_area_ratio``, ``mirror_ratio`` and ``resistor_ratio``; the
       ``pair`` bench's rows are spreads, so its nominal offset is only
       printed

The cases are corners of ``signoff/crossings.toml`` and
``signoff/crossings_primitives.toml``. The benches of ``ring_vco`` and
``bandgap_vco`` sweep temperature and supply themselves, so for them each case
names the corner whose sweep holds its points. The primitives' benches force
their currents and hold no supply, so they run each case at 1.8 V.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Case
     - Process, passives, temperature and supply
     - Why it is in the list
   * - slow and cold
     - ss, res and cap high, -25 C, 1.71 V
     - The slowest devices at the lowest supply leave the least headroom for
       the amplifier's common mode and the mirror, and give the slowest ring.
   * - fast and hot
     - ff, res and cap low, 80 C, 1.71 V
     - The fastest devices, hot, leak most into the gate line and draw the
       most current, at the supply that leaves the mirror the least room.
   * - slow devices, low passives
     - ss, res and cap low, -25 and 80 C, 1.8 V
     - Low resistance raises the branch currents of slow devices, which
       narrows the mirror's and the tail's headroom, and low capacitance
       speeds up a slow ring.
   * - fast devices, high passives
     - ff, res and cap high, -25 and 80 C, 1.8 V
     - High resistance starves fast devices of current, the case where the
       start-up circuit and the weak-inversion pair sit furthest from their
       sizing, and high capacitance slows a fast ring.
   * - slow NMOS, fast PMOS
     - sf, typical passives, 27 C at 1.8 V, and -25 and 80 C at 1.71 and
       1.89 V
     - The ring's balance of starved NMOS pull-down against the PMOS switch
       and the amplifier's NMOS pair against its PMOS load move apart.
   * - fast NMOS, slow PMOS
     - fs, the same points
     - The same balance in the other sense.

The bandgap's sweep runs at the case's supply, so it runs the slow and cold
case and the fast and hot case at 1.71 V, the passives' cases at 1.8 V, and sf
and fs at 1.71, 1.8 and 1.89 V.

Results
-------

Every case works. The ring runs, VREF settles and every row that a bench judges
is met, so no case had to be mended, and no row was added to the project's
configuration or to ``signoff/pending``.

.. list-table:: The bandgap and the ring alone
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Worst over the cases and the sign-off corners
     - Where
   * - ``bandgap_vref_drift``, at most 1 %
     - 0.2285 %
     - fs, 1.71 V
   * - ``ring_freq_supply``, at most 2 %
     - 1.129 %
     - fs, 80 C
   * - ``pnp_area_ratio``, 7.6 to 8.4
     - 8.000
     - every case
   * - ``mirror_ratio``, at most 1 %
     - 2.9 x 10^-9 %
     - every case
   * - ``resistor_ratio``, at most 1 %
     - 0.0674 %
     - ff, res and cap low, 80 C

The bandgap's drift ranged from 0.1747 % at sf and 1.89 V to 0.2285 % at fs
and 1.71 V, against 0.1961 to 0.2119 % at the sign-off corners. The ring alone
ran at 149.7 kHz at ss and -25 C and at 274.0 kHz at ff and -25 C, and at
218.2 kHz at sf and 179.9 kHz at fs at 27 C and 1.8 V.

.. list-table:: The whole block at each case
   :header-rows: 1
   :widths: 28 12 10 14 14 11 11

   * - Case
     - Temperature
     - Supply
     - VREF
     - Frequency
     - Current
     - Ring and VREF
   * - slow and cold
     - -25 C
     - 1.71 V
     - 1.00083 V
     - 148.94 kHz
     - 3.660 uA
     - runs, settled
   * - fast and hot
     - 80 C
     - 1.71 V
     - 0.99843 V
     - 265.19 kHz
     - 6.826 uA
     - runs, settled
   * - ss, passives low
     - -25 C
     - 1.8 V
     - 0.99993 V
     - 186.23 kHz
     - 4.712 uA
     - runs, settled
   * - ss, passives low
     - 80 C
     - 1.8 V
     - 0.99884 V
     - 184.11 kHz
     - 6.372 uA
     - runs, settled
   * - ff, passives high
     - -25 C
     - 1.8 V
     - 1.00019 V
     - 217.98 kHz
     - 4.203 uA
     - runs, settled
   * - ff, passives high
     - 80 C
     - 1.8 V
     - 0.99948 V
     - 210.14 kHz
     - 5.521 uA
     - runs, settled
   * - sf
     - 27 C
     - 1.8 V
     - 0.99939 V
     - 218.11 kHz
     - 5.265 uA
     - runs, settled
   * - sf
     - -25 C
     - 1.71 V
     - 0.99783 V
     - 223.68 kHz
     - 4.382 uA
     - runs, settled
   * - sf
     - -25 C
     - 1.89 V
     - 0.99807 V
     - 224.34 kHz
     - 4.516 uA
     - runs, settled
   * - sf
     - 80 C
     - 1.71 V
     - 0.99750 V
     - 214.89 kHz
     - 5.821 uA
     - runs, settled
   * - sf
     - 80 C
     - 1.89 V
     - 0.99771 V
     - 212.00 kHz
     - 5.957 uA
     - runs, settled
   * - fs
     - 27 C
     - 1.8 V
     - 1.00190 V
     - 179.86 kHz
     - 5.004 uA
     - runs, settled
   * - fs
     - -25 C
     - 1.71 V
     - 1.00087 V
     - 179.37 kHz
     - 4.174 uA
     - runs, settled
   * - fs
     - -25 C
     - 1.89 V
     - 1.00093 V
     - 178.02 kHz
     - 4.338 uA
     - runs, settled
   * - fs
     - 80 C
     - 1.71 V
     - 0.99954 V
     - 182.53 kHz
     - 5.614 uA
     - runs, settled
   * - fs
     - 80 C
     - 1.89 V
     - 0.99975 V
     - 178.93 kHz
     - 5.876 uA
     - runs, settled

VREF is averaged over the five whole ring periods from 20 us, and counts as
settled where each period's average lies within 1 % of that mean, the band of
the start-up rows. No period of any run left its mean by more than 0.0003 %.
Over all 189 runs the current stayed between 3.660 and 7.109 uA, against at
most 20 uA, and VREF between 0.9975 and 1.0020 V. The frequency ranged from
145.93 kHz at ss to 272.86 kHz at ff. The specification bounds the frequency
only through its drift and supply rows, which the sign-off corners judge, and
through the project's own row ``ring_frequency`` at tt.

Loop stability after extraction
-------------------------------

``benches/stability.sp`` starts the ring at once, steps 20 nA into the
bandgap's gate line at 40 us with a 1 ns edge, and holds it to 140 us, at -25
and 80 C. The study reads VREF averaged over each whole ring period, from the
last three periods before the step to the last five of the run. VREF has
settled at the end of the last period that lies more than a tenth of the move
from its final value. ngspice's own average of VREF over 25 to 40 us and over
100 to 140 us, which the deck prints, gives the same move within 0.02 mV.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 16 16 12 12

   * - Corner
     - Temperature
     - VREF's move
     - Overshoot over whole periods
     - Settled after
     - Gate line's 63 % time
     - Gate line's raw overshoot
   * - tt
     - -25 C
     - -16.64 mV
     - 0.0 %
     - 7.68 us
     - 0.433 us
     - 13.7 %
   * - tt
     - 80 C
     - -16.19 mV
     - 0.0 %
     - 3.64 us
     - 0.433 us
     - 13.2 %
   * - ss
     - -25 C
     - -19.23 mV
     - 0.0 %
     - 4.30 us
     - 0.483 us
     - 12.8 %
   * - ss
     - 80 C
     - -18.76 mV
     - 0.0 %
     - 5.02 us
     - 0.474 us
     - 12.1 %
   * - ff
     - -25 C
     - -14.09 mV
     - 0.0 %
     - 6.36 us
     - 0.383 us
     - 14.4 %
   * - ff
     - 80 C
     - -13.70 mV
     - 0.0 %
     - 4.30 us
     - 0.397 us
     - 14.0 %

The loop settles well inside one ring period, so the settling over whole
periods is set by the period, 5 to 7 us, and by VREF's own node, and it reads
between 3.6 and 7.7 us depending on where the step falls in a period. The loop
itself shows in the raw gate line, which covers 63 % of its move in 0.38 to
0.48 us and overshoots its final value by 12 to 14 % once, about 1.2 us after
the step. A second-order loop overshoots that far at a damping of about 0.55,
so the loop has a second pole near its crossover and stays stable at every
corner and temperature. Averaged over whole periods, VREF shows no overshoot.

Hand estimate of the loop
~~~~~~~~~~~~~~~~~~~~~~~~~

The dominant pole sits on the gate line. The operating point of the schematic
at tt, 27 C and 1.8 V, read with ngspice's ``op``, gives each side of the input
pair 0.465 uA and 11.4 uS, each PMOS mirror unit 0.500 uA, 3.87 uS and 0.327 pF
of gate capacitance, and an amplifier output conductance of 71 nS, from the
four fingers of M9 and from M13.

* The gate line carries C1, a 20 x 20 um MIM of about 0.80 pF, and the gates of
  six mirror units, 1.96 pF, so 2.76 pF in all.
* The amplifier's output resistance is 14 MOhm, so the open loop has its
  dominant pole at a time constant of 14 MOhm x 2.76 pF, or 39 us.
* A move of the gate line moves M1's and M2's currents by gm_p, and R1 of
  108.8 kOhm turns the difference into the pair's input, so the loop
  transconductance is gm_pair x gm_p x R1, 11.4 uS x 0.421, or 4.80 uS, and the
  loop gain is 4.80 uS x 14 MOhm, or 67.
* The closed loop then has its dominant pole at 39 us / 68, or 0.58 us, the
  gate line's capacitance over the loop transconductance.

The gate line's 63 % time of 0.433 us at tt lies 1.33 times below this
estimate, within the factor of 2. C1 alone would give 0.17 us, so the mirror's
gate capacitance, not C1, sets most of the pole. The same figures give the
gate line's move as 20 nA / 4.80 uS, or 4.17 mV against 4.50 mV measured, and
VREF's move as M3's two units times gm_p times that, 32.3 nA, into R3 beside
R2 and B3, 0.479 MOhm, or -15.5 mV against -16.6 mV measured.

Supply dip
----------

``benches/supply_dip.sp`` starts the ring at once, and from 40 us VDD falls from
1.8 to 0.6 V in 1 us, stays there for 20 us and rises back in 1 us. The study
takes the last three whole periods before the dip as the reference. The block
is back from the end of the last period after VDD returns that lies more than
2 % off the reference frequency or 1 % off its VREF, the bands of the start-up
rows, and the run fails where the last period lies outside them.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Case
     - Before the dip
     - At the end of the run
     - Back after VDD returns
   * - ss, -25 C
     - 149.006 kHz, 1.00092 V
     - 149.014 kHz, 1.00092 V
     - 17.68 us
   * - ff, 80 C
     - 262.521 kHz, 0.99851 V
     - 262.989 kHz, 0.99851 V
     - 11.04 us

The ring stops while VDD is at 0.6 V and starts again once the supply returns,
and the start-up circuit brings the bandgap back each time. ngspice's own
average of VREF over 20 to 40 us and over 120 to 160 us reads 1.0009 and
1.0009 V at ss and 0.99851 and 0.99851 V at ff.

Runs behind the figures
-----------------------

Every run was made on the work tree of the commit that adds this guide, on
eight processors, from the layouts and sizes of the commit "Give the resistor
profile, the two-processor run of the longer units, the jitter draws since and
the drift bench's operating points in the guides".

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figures
     - Command
   * - The bandgap, the ring and the whole block
     - ``signoff sim signoff/crossings.toml BENCH --samples 0`` for
       ``bandgap_drift`` and ``ring_supply`` over the three sign-off corners
       and the sixteen crossing corners, and for ``current`` over those and
       the dip's two corners, 189 runs, then ``python3 -m
       latwick.studies.crossings build/signoff``, which printed ``CROSSINGS
       PASS``
   * - The primitives
     - ``signoff sim signoff/crossings_primitives.toml BENCH --samples 0`` for
       each of ``pnp_array``, ``mirror``, ``resistor_array`` and ``pair``
   * - The step
     - ``signoff sim signoff/crossings.toml stability --corner C`` for tt, ss
       and ff
   * - The dip
     - ``signoff sim signoff/crossings.toml supply_dip --corner C`` for
       ``ss_cold`` and ``ff_hot``
   * - The hand estimate's operating point
     - ``op`` of the block's schematic at tt, 27 C and 1.8 V in ngspice,
       printing each device's gm, gds and cgg

What was not run
----------------

* The step and the dip ran at tt, ss and ff and at the two named cases, not at
  the crossing cases.
* The hand estimate was made at tt and 27 C only. Its figures at ss and ff
  were not worked out.
* No mismatch sample ran at a crossing case, so the primitives' spread rows
  were not judged there.
