Shared-rail bench
=================

This guide gives the figures of the block beside the counting wake-up timer on
a shared supply rail, the four rail rows of the specification, and what the
bench costs. The README, section "The block", tells how the bench runs, and
the guide "Wake-up timer switching energy" sizes the loads that stand for the
timer on the rail.

Runs behind the figures
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 36 56

   * - Run
     - Commit
     - What was run
   * - W
     - "Run the block beside the counting wake-up timer on a shared 10 Ohm
       rail, the timer under d_cosim with transistor-level loads on its gated
       clock, window and count, and hold the rail's figures against meas and
       its carry dip against a hand estimate", which released the timer at
       52 us after five idle periods and ran each transient to 120 us
     - ``.ci/run`` on a fresh clone with an empty HOME, pinned to two
       processors by ``taskset -c 0,1``: exit 0 in 33 min 44 s
   * - Y
     - "Release the rail bench's timer at 38 us after three idle periods, and
       give the shared-rail figures side by side", in its work tree
     - ``signoff sim signoff/bandgap_vco.toml rail`` on three processors, the
       extracted block at tt, ss and ff
   * - A1
     - "Hold a Verilog-A model of the block against the extracted block,
       fitted by least squares at five points", whose rail deck is run Y's
     - ``.ci/run`` on a fresh clone with an empty HOME, pinned to two
       processors by ``taskset -c 0,1``: exit 0 in 41 min 19 s

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - tt
     - ss
     - ff
     - Bound
   * - rail_vref_error
     - 0.201 %
     - 0.209 %
     - 0.199 %
     - at most 1 %
   * - rail_freq_error
     - 1.370 %
     - 0.706 %
     - 2.011 %
     - at most 8 %
   * - rail_freq_shift
     - 0.024 %
     - 0.019 %
     - 0.008 %
     - at most 2 %
   * - rail_current
     - 5.837 uA
     - 4.989 uA
     - 6.980 uA
     - at most 20 uA

Each row is met at every corner in run Y. The worst counting period's VREF
and the counting frequency against the idle 27 C figures are set by the
block's own drift over temperature, which the drift bench gives, and not by
the rail: against idle at its own temperature the frequency moves by at most
0.024 % and VREF by at most 0.02 mV.

Idle and counting side by side
------------------------------

Idle is the timer held in reset with its clock gated, over three whole periods
from 10 us. Counting is the eight whole periods from the release at 38 us, in
which the timer loads 65533 and counts on. The current is the block's own, at
its VDD pin.

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 16 14 14 14

   * - Corner
     - Temperature
     - Frequency, idle and counting
     - VREF, idle and counting
     - Worst period
     - Current, idle and counting
     - Rail's dip
   * - tt
     - -25 C
     - 202.414, 202.366 kHz
     - 1.00010, 1.00010 V
     - 0.114 %
     - 4.385, 4.383 uA
     - 11.36 mV
   * -
     - 27 C
     - 199.630, 199.661 kHz
     - 1.00124, 1.00125 V
     - 0.000 %
     - 5.100, 5.108 uA
     - 11.38 mV
   * -
     - 80 C
     - 198.054, 198.056 kHz
     - 0.99923, 0.99923 V
     - 0.201 %
     - 5.849, 5.837 uA
     - 11.54 mV
   * - ss
     - -25 C
     - 149.135, 149.107 kHz
     - 1.00093, 1.00093 V
     - 0.103 %
     - 3.740, 3.743 uA
     - 11.62 mV
   * -
     - 27 C
     - 148.063, 148.076 kHz
     - 1.00196, 1.00197 V
     - 0.001 %
     - 4.355, 4.361 uA
     - 11.15 mV
   * -
     - 80 C
     - 147.360, 147.382 kHz
     - 0.99984, 0.99986 V
     - 0.209 %
     - 4.987, 4.989 uA
     - 11.05 mV
   * - ff
     - -25 C
     - 272.383, 272.362 kHz
     - 0.99922, 0.99922 V
     - 0.129 %
     - 5.232, 5.233 uA
     - 11.18 mV
   * -
     - 27 C
     - 266.994, 266.977 kHz
     - 1.00051, 1.00051 V
     - 0.000 %
     - 6.083, 6.081 uA
     - 11.50 mV
   * -
     - 80 C
     - 263.311, 263.331 kHz
     - 0.99852, 0.99852 V
     - 0.199 %
     - 6.979, 6.980 uA
     - 12.08 mV

The worst period is the largest move of one counting period's VREF from the
idle 27 C average of its corner. The current while counting lies within
0.012 uA of the current while idle. Had the loads' current been read with the
block's, counting would draw about 0.13 uA more, the 1.142 pJ a count of the
timer at 1.8 V and 200 kHz, so the current is read at the block's own pin.

Events in the counting periods
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner and temperatures
     - Last load
     - Window opens
     - Full carry
     - Window closes
   * - tt, -25 and 80 C
     - period 2
     - period 3
     - period 5
     - period 6
   * - tt, 27 C, and ff, every temperature
     - period 3
     - period 4
     - period 6
     - period 7
   * - ss, -25 and 27 C
     - period 1
     - period 2
     - period 4
     - period 5
   * - ss, 80 C
     - period 2
     - period 3
     - period 5
     - period 6

The load spans two or three rising edges where the ring runs fast, and the
count then steps by one from 65533 through the wrap at every point. The bench
also prints the count at each window edge, and run Y's waveforms, read again by
the post script of the commit that adds those lines, give 65534 where the
window opens and 1 where it closes at every point. The rail's
deepest dip falls in the period of the full carry at every point, where all
sixteen count bits fall at once and their loads charge from the rail.

The rail's dip at the full carry
--------------------------------

By hand, the sixteen bit loads draw 16 x 12.5 fF x 1.8 V, 360 fC, from the rail
as their inverters' outputs rise. Each rises from 10 to 90 % in 0.335 to
0.369 ns in run Y, so the charge flows over about 1.25 times that, and through
10 Ohm it drops the rail by 7.8 to 8.6 mV. Run Y reads 11.05 to 12.08 mV, 1.33
to 1.42 times the hand figure, within the factor of 2 that the block check
holds. The block check holds it at 27 C on every corner of each sign-off run.

What the bench costs
--------------------

The timer's adc_bridge alone slows every transient of the extracted block. A
52 us run of the idle part took 19.6 s on one processor with the bridges in
place and 9.0 s with the timer's outputs held by constant sources in their
stead, 1912 against 1134 time points and 638 against 51 rejected ones. The same
bridge on a constant input in place of CLK cost as much, and a bridge in a
small RC circuit cost nothing, so the extra points come from the bridge's
presence beside the extracted block and not from the clock's edges. A
transient of the bench therefore costs about 0.42 s of one processor a
simulated microsecond, 2.9 times the current bench's 0.146 s.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - tt
     - ss
     - ff
     - All three
   * - W, released at 52 us, 120 us a transient
     - 150 CPU s
     - 105 CPU s
     - 199 CPU s
     - 454 CPU s
   * - A1, released at 38 us, 105 us a transient
     - 154 CPU s
     - 100 CPU s
     - 215 CPU s
     - 468 CPU s

Each run holds the three temperatures of one corner. The ff corner costs most,
since its ring runs fastest and each of its edges adds time points. Run W took
454 CPU seconds against the rail bench's share of 416 in the guide "CI run time
and budget", section "Budget for the benches to come", so the idle part was cut
from five whole periods to three and the transient from 120 to 105 us, which
keeps every counting period and every event. Run A1 then counted 468, but the
benches that runs W and A1 share counted 21 % more in run A1 in all, up to 44 %
more for the current bench, so the host ran slower through run A1 and the cut
does not show in its count. Against the benches beside it, the rail bench took
12.1 % of run A1's CPU seconds in the block's rows and 14.9 % of run W's.
Scaled to run W's speed by the benches that both runs share, run A1's rail
bench would have counted about 386 CPU seconds, within its share. No two runs
of the two rail decks side by side were made.
