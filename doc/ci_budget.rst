CI run time and budget
======================

This guide tells you how long ``.ci/run`` takes on a machine with two
processors, where that time goes, and how much of the project's bound of 60
minutes is left for the benches that the block still needs. The CI runner stops
any run at 120 minutes, so a CI that only fits on a large machine would block
every change made on a small one.

How a run spends its time
-------------------------

Nearly all of the time is ngspice on the extracted block. A transient takes
at most 50 ns a step, so every microsecond costs about 20 time points whatever
the ring does, and each point costs about five Newton iterations. The cost
therefore follows the simulated time. The time step is not a lever, since a
step of 100 ns diverges on the extracted block with no ngspice error.

At each iteration ngspice loads every device, and the kit writes the body of
each res_xhigh_po unit as a resistance that depends on the voltages across it,
which ngspice evaluates with its derivatives every time. Those bodies took
more than half of each transient until the bandgap's resistor units were
lengthened, as the section `Longer resistor units`_ shows. The extracted top
cell also holds 8642 wire resistors, most of them in a dense mesh on VSS. They
cost little to load, and factoring the matrix took a quarter of a transient's
time before the change and two fifths after it. The section `Seventy per cent
of the CPU`_ halves those resistors, and the budget for the benches to come is
kept in its last part.

Runs behind the figures
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 40 22

   * - Run
     - Commit
     - What was run
     - Result
   * - A
     - "Record the block's run time, and bring the review and the
       configuration's notes up to the laid-out block"
     - ``CI=true taskset -c 0,1 bash .ci/run`` on a fresh clone with an empty
       HOME, as the repair issue "CI within 60 minutes on a two-core machine,
       with a budget for the benches still to come" records it
     - exit 0 in 130 min 51 s on two processors, 35 min 53 s on eight
   * - B
     - the same commit
     - ``signoff run signoff/bandgap_vco.toml`` in a clone on eight
       processors, beside other simulations
     - ``SIGNOFF OPEN`` in 26 min 41 s, the figures before each change
   * - C
     - "Measure each transient over five whole periods of a ring started at
       once, solve the drift bench's operating points every 5 C, and run the
       stretch rows of the bandgap and the ring alone outside CI"
     - ``.ci/run`` on a fresh clone with an empty HOME, pinned to two
       processors by ``taskset -c 0,1``
     - exit 2 in 39 min 2 s. The fault ``r2_halved`` was not caught, because a
       4 uA kick drove the first ring node to -0.392 V at ff and the rail
       check voided that run
   * - D
     - "Start each ring through a switch to ground, hold each operating point
       to the line through the two before it, and watch the CPU time of every
       ngspice run in CI"
     - the same as run C
     - exit 0 in 40 min 29 s, the figures after each change
   * - E
     - "Fold the two one-file run folder tests into one"
     - ``.ci/run`` on a fresh clone with an empty HOME on eight processors
     - exit 0 in 16 min 47 s
   * - F
     - "Name the design review's findings L7 to L9 and L13 with their
       covers, and give the rejection and spread figures with the runs behind
       them"
     - ``.ci/run`` on a fresh clone with an empty HOME, pinned to two
       processors by ``taskset -c 0,1``, while other simulations kept the
       machine's six other processors busy
     - exit 0 in 55 min 48 s, with the rejection pairs of the psrr bench
   * - G
     - "Write the floorplan, the area split, the rows before and after, and
       the rejection moves into the layout guides, and give the three-run
       rejection in its guide"
     - ``.ci/run`` on a fresh clone with an empty HOME, pinned to two
       processors by ``taskset -c 0,1``, the machine otherwise quiet
     - exit 2 in 54 min 41 s, only because the fault vco_outer_ring_removed
       was not caught: the Makefile did not yet count the ring's package
       among its sources, so the patched copy kept the drawn ring
   * - S
     - the extracted block of run B
     - ngspice alone. 300 us transients at tt and -25, 27 and 80 C and at ff,
       -25 C and 1.89 V, the ring started by the 1 us supply ramp, by the switch
       and by a current pulse, and 70 us transients at tt of netlists with
       fewer guard ring contacts, two at a time on two pinned processors
     - the scatter and the layout figures below
   * - L
     - "Draw the guard rings at the minimum cut pitch again, end the short
       transients at 64 us, and run the block's hand checks two at a time"
     - ``.ci/run`` on a fresh clone with an empty HOME on eight processors,
       beside other simulations
     - exit 0 in 35 min 7 s, the figures before the longer resistor units
   * - N
     - the extracted block of run L, and of the commit that follows
     - ngspice alone, 20 us of the psrr bench's deck at tt, 27 C and 1.8 V
       with ``rusage all``, each run pinned to one processor, three at a time
       beside two simulations of run L
     - the profile in the section `Longer resistor units`_
   * - R
     - "Lengthen the bandgap's resistor units to halve the kit's body
       evaluations, start the drift bench's operating points from nodesets,
       and judge r2_halved in sign-off"
     - ``.ci/run`` on a fresh clone with an empty HOME, pinned to two
       processors by ``taskset -c 0,1``, the machine otherwise quiet
     - exit 0 in 53 min 42 s, with 470 tests passed, the three listed misses
       and every fault caught
   * - P, Q, P2, Q2
     - "Copy the lock with the receiver's and the trimmed bandgap's limits,
       and list their open rows" (P and P2), and the commits that contact the
       p-tap rings every 10 um (Q) and open every bench with its title alone
       (Q2)
     - ``.ci/run`` on fresh clones with an empty HOME, two at a time side by
       side, each pinned to two processors of its own
     - the section `Seventy per cent of the CPU`_
   * - S2, T
     - run P's commit, and the extracted block of runs P and Q
     - ``make scatter``, and ngspice alone on the current bench's deck
     - the scatter and the profile in the same section

Whole CI
--------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part of ``.ci/run``
     - Run A, two processors
     - Run D, two processors
     - Run E, eight processors
   * - Block sign-off, specification rows
     - 6042 s
     - 1768 s
     - 553 s
   * - Block sign-off, the four faults
     - 1532 s
     - 406 s
     - 257 s
   * - Everything else, from the install to the last hand check
     - 277 s
     - 255 s
     - 197 s
   * - Whole run
     - 130 min 51 s
     - 40 min 29 s
     - 16 min 47 s

Run D spent 4203 CPU seconds in ngspice, of which the block's specification rows
took 3345 and its two simulated faults 669. The block sign-off kept both
processors 95 % busy in its specification phase. Run E spent 4237 CPU seconds in ngspice,
3400 and 652 of them in the same parts, within 2 % of run D, so the CPU seconds
below hold on either size of machine.

``.ci/run`` watches every ngspice process while ``make test`` runs, with
``python3 -m latwick.studies.run_time build --watch``, and prints the CPU seconds
of each run of the block's benches and faults at its end. The watcher reads each
process's CPU time every 0.2 s, so a run loses up to 0.2 s. It names the run
folder by the process's working folder, and a command bench's decks count in
the run that started them. As a check by hand, the specification phase of run D
took 1768 s on two processors, which holds 3536 processor seconds, and the
watcher counted 3345 CPU seconds in its runs, 95 % of them.

CPU seconds of each bench
-------------------------

Each cell holds the CPU seconds of one run in run D, at the corner of its column.
The drift and resistor_tc benches sweep their temperatures inside one run, and
each mismatch cell sums 40 samples. The faults run only the drift bench, since
each must fail ``spec:vref_drift``.

.. list-table::
   :header-rows: 1
   :widths: 30 28 14 14 14

   * - Bench or fault
     - Temperature and supply
     - tt
     - ss
     - ff
   * - startup
     - -25 C
     - 111
     - 110
     - 163
   * -
     - 27 C
     - 113
     - 128
     - 135
   * -
     - 80 C
     - 114
     - 119
     - 132
   * - resistor_tc
     - -25 to 80 C
     - 163
     - 170
     - 202
   * - drift
     - -25 to 80 C
     - 117
     - 107
     - 130
   * - supply, three supplies in one run
     - -25 C
     - 62
     - 58
     - 116
   * -
     - 27 C
     - 57
     - 54
     - 66
   * -
     - 80 C
     - 54
     - 51
     - 64
   * - current
     - -25 C, 1.71, 1.8 and 1.89 V
     - 22, 22, 26
     - 18, 19, 19
     - 29, 36, 44
   * -
     - 27 C, 1.71, 1.8 and 1.89 V
     - 21, 21, 18
     - 17, 18, 18
     - 22, 21, 24
   * -
     - 80 C, 1.71, 1.8 and 1.89 V
     - 16, 18, 20
     - 17, 16, 15
     - 19, 21, 24
   * - mismatch
     - 27 C, 40 samples
     - 41
     - 62
     - 40
   * - psrr
     - -25, 27 and 80 C
     - 1, 2, 1
     - 2, 2, 2
     - 1, 1, 2
   * - fault r2_halved, drift bench
     - -25 to 80 C
     - 124
     - 107
     - 158
   * - fault pnp_ratio_one_to_one, drift bench
     - -25 to 80 C
     - 88
     - 85
     - 106

By bench the specification rows took 1125 CPU seconds in startup, 582 in
supply, 578 in current, 535 in resistor_tc, 354 in drift, 157 in mismatch and
14 in psrr, and the faults 390 in r2_halved and 280 in pnp_ratio_one_to_one.
Run A took 3121, 1039, 1447, 1993, 853, 193, 16, 2023 and 1486 run seconds in
the same benches, and 3210 more in the stretch rows of the bandgap alone and the
ring alone. Its run seconds were read from file times, with two simulations on
each of two processors in the fault phase, so its fault figures count about
twice their CPU time.

What changed
------------

Each change leaves every corner, temperature, supply point, sample, fault, time
step, start-up ramp and the extraction with ``parasitics = "rc"`` as it was, and
every row of the locked table is judged as before.

The stretch rows of the bandgap alone and of the ring alone gate nothing and
came before the whole block was laid out. They moved to
``signoff/block_parts.toml``, which ``make parts`` runs outside CI with
``signoff sim``. The ring capacitance check, which CI still runs, now takes the
frequency shift of the whole block's drift bench at tt and 27 C between the
extracted block and its schematic. In run D it found 42.4 fF of wire on each
ring node against a load of 495 fF, a shift of -7.89 % by hand against -8.10 %
measured, from 200.343 kHz on the schematic to 184.120 kHz extracted.

The drift bench solved an operating point at every degree from -25 to 80 C,
which is 106 points and a reset before each. It now solves one every 5 C, as
the architecture asks, and one at 27 C, the reference, which is 23 points. The
two drift faults took three times as long as the design because ngspice could
not solve most of their points directly. In run B, under r2_halved at ss, 29 of
107 points failed source stepping and fell back to ngspice's transient
operating point, and 14 landed more than 10 mV from the point before and were
solved again from it. In run D the same fault at ss fell back 5 times and was
solved again 4 times. The bound for solving a point again is now 2 mV from the
line through the two points before it, and 10 mV from a fresh point at 27 C for
the first point.

Each transient of the drift, supply and current benches ramped VDD in 1 us,
waited 40 us and measured the next 60 us. Each now starts from the block's
operating point, a switch pulls the first ring node to ground through 10 kOhm
for 100 ns, and the figure is taken over five whole periods from the first
falling edge after 20 us. The run ends at 70 us, which holds five periods after
20 us down to about 120 kHz, against 138 kHz at ss and 80 C. The drift bench
keeps the switch open while it solves its operating points, since ngspice's
last resort for an operating point is a transient of its own in which the pulse
would start the ring. A current pulse of 4 uA for 100 ns, used in run C, drove
the ring node to -0.392 V under r2_halved at ff, so the switch took its place.

The start-up bench keeps its 1 us and 1 ms ramps and its time step. Its fast run
now ends at 90 us in place of 160 us, and its reference frequency is five whole
periods from 40 us on. Its slow run ends 50 us after the ramp in place of 150 us,
and its final values are the five periods after the ramp.

Every reader of a transient now fails the run when a ring node or VREF leaves
the range from -0.3 V to the supply plus 0.3 V, and every transient file holds
the five ring nodes and VREF from 0 s on. The start-up bench's fast ramp lifts
VREF to 1.24 V at ff and 80 C before it settles, inside that range.

Scatter of a settled transient
------------------------------

The runs S show how far a settled figure moves with no change to the block.
Over 300 us of one run, the frequency over five whole periods moves from one
window to the next by up to 0.07 %, and the average current by up to 3.6 %. The
settled state also depends on how the ring started. Started by the supply ramp,
the block runs at 27 C with VREF at 1.001069 V and 184.18 to 184.23 kHz, and
started by the switch at its operating point with VREF at 1.000974 V and 184.09
to 184.14 kHz. Neither moves over 300 us. At 80 C both starts end at the same
VREF of 0.998518 V. The band that both starts span is 187.44 to 187.61 kHz at
-25 C, 184.09 to 184.23 kHz at 27 C and 182.06 to 182.14 kHz at 80 C. A start by
a current pulse, tried before the switch, ran at 181.98 to 182.06 kHz at 80 C.

Figures before and after, at tt
-------------------------------

Run B gives the figures before and run D the figures after. Each row names the
scatter that the runs S give for it.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Figure
     - Before
     - After
     - Move
     - Scatter
   * - Frequency at -25 C, drift bench
     - 187.546 kHz
     - 187.547 kHz
     - +0.001 %
     - 187.44 to 187.61 kHz
   * - Frequency at 27 C, drift bench
     - 184.197 kHz
     - 184.120 kHz
     - -0.042 %
     - 184.09 to 184.23 kHz
   * - Frequency at 80 C, drift bench
     - 182.064 kHz
     - 181.986 kHz
     - -0.043 %
     - 182.06 to 182.14 kHz, and from 181.98 kHz with a current pulse
   * - freq_drift_pct
     - 1.818 %
     - 1.862 %
     - +0.044 points
     - 1.74 to 1.91 % from the bands at -25 and 27 C
   * - vref_drift_pct
     - 0.2563 %
     - 0.2543 %
     - -0.0020 points
     - 0.01 points, from the 0.1 mV to which a fresh operating point solves
   * - freq_shift_pct at -25, 27 and 80 C
     - 0.236, 0.612, 0.894 %
     - 0.275, 0.587, 0.901 %
     - +0.039, -0.025, +0.007 points
     - about 0.1 points, twice the window scatter of one frequency
   * - idd_ua at 1.8 V and -25, 27 and 80 C
     - 3.545, 4.084, 4.663 uA
     - 3.554, 4.070, 4.729 uA
     - +0.25, -0.34, +1.42 %
     - 2.2 to 3.6 % from window to window
   * - idd_ua, largest move over the nine points
     - 3.630 uA at -25 C and 1.89 V
     - 3.684 uA
     - +1.50 %
     - 2.2 to 3.6 %
   * - settle_fast_us at -25, 27 and 80 C
     - 20.997, 20.219, 19.488 us
     - the same
     - none
     - none, the fast run is unchanged up to 90 us
   * - settle_slow_us
     - 0 us
     - 0 us
     - none
     - none
   * - resistor_tc vref_drift_pct
     - 0.2479 %
     - 0.2479 %
     - none
     -
   * - resistor_tc freq_drift_pct
     - 1.033 %
     - 0.979 %
     - -0.054 points
     - about 0.1 points, as freq_drift_pct
   * - vref_sigma and the AC rejection rows
     - 0.0060, 41.74 dB at 10 kHz
     - the same
     - none
     - unchanged benches

Every figure after lies inside its scatter. At ss and ff the largest moves in
the same two runs are 4.1 % in idd_ua at ff, -25 C and 1.89 V, 0.079 points in
freq_drift_resistor_tc at ff and 0.056 points in freq_shift_pct at ss and 80 C.
A run S at ff, -25 C and 1.89 V moves its current from 4.30 to 4.62 uA and its
frequency by 0.26 % from window to window, which holds the current's 4.39 uA
before and 4.57 uA after. No run S was made at ss. The two faults are caught as before. Under
pnp_ratio_one_to_one the ring does not run and vref_drift_pct reads 8.72 to 9.19 %
against 8.72 to 9.20 % in run B. Under r2_halved it reads 5.35 % at ff, and
73.2 and 87.7 % at ss and tt, where a cold operating point of the faulty block
still lands on another DC solution after it is solved again.

Stretch rows outside CI
-----------------------

``make parts`` ran in the clone of run D on eight processors in 7 min 24 s.
The bandgap's benches are unchanged, and the ring's benches start the ring at its
operating point as the block's do.

.. list-table::
   :header-rows: 1
   :widths: 30 18 32 20

   * - Row
     - Bound
     - Worst, where
     - Run B
   * - bandgap_vref_drift
     - at most 1 %
     - 0.2607 % at ss
     - 0.2607 %
   * - bandgap_vref_psrr_10k
     - at least 40 dB
     - 44.78 dB at ss and 80 C
     - 44.78 dB
   * - bandgap_vref_psrr_1m
     - at least 20 dB
     - 24.68 dB at ff and 80 C
     - 24.68 dB
   * - bandgap_vref_sigma
     - at most 0.01
     - 0.00726 at ss
     - 0.00726
   * - ring_freq_drift
     - at most 8 %
     - 2.830 % at ff
     - 2.822 %
   * - ring_freq_supply
     - at most 2 %
     - 1.015 % at ff and 80 C
     - 1.050 %

Rejection pairs as run
----------------------

The psrr bench ran a pair of transients of 130 us at each of its nine points in
run F, as the guide "Supply rejection with the ring running and the spread
over 300 samples" describes, in place of one AC analysis. Run F measured it.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - -25 C
     - 27 C
     - 80 C
   * - tt
     - 75 CPU s
     - 73 CPU s
     - 62 CPU s
   * - ss
     - 72 CPU s
     - 62 CPU s
     - 61 CPU s
   * - ff
     - 136 CPU s
     - 88 CPU s
     - 91 CPU s

The nine points took 720 CPU seconds, against the share of 641 that the budget
below gave them, and the AC bench psrr_ac 16. Run F ran beside other
simulations on the machine's other six processors, and its benches that did
not change took 6 to 39 % more CPU seconds than in run D, current 741 against
578 and startup 1494 against 1125. By the 28 % of the current bench, whose runs
are most like these, the pairs take about 560 CPU seconds on a quiet machine,
within their share. Run F's specification phase took 2528 s and its faults
504 s, and the whole run ended in 55 min 48 s, under the bound of 60 minutes
even beside that load.

Three runs at 200 kHz
~~~~~~~~~~~~~~~~~~~~~

Since the ring was tuned to 200 kHz the psrr bench runs three transients a
point, and run G measured the block as it stands on a quiet machine. Its
specification phase took 2730 s and its faults 363 s. By bench the rows took
1361 CPU seconds in startup, 1175 in psrr, 725 in resistor_tc, 715 in current,
633 in supply, 408 in drift, 109 in mismatch and 20 in psrr_ac. Against run D
every transient bench takes 9 to 36 % more, since the ring now switches 9.5 %
more often and each edge adds time points, and psrr takes 131 CPU seconds a
point, 237 at ff and -25 C. The whole run ended in 54 min 41 s, within the bound
of 60 minutes by 5 min 19 s. The fault that run G missed adds one rebuild of the
ring and one layout check, well under a minute. The benches still to come do
not fit in what is left, as the budget below already found before these runs
grew.

Budget on two processors at run D
---------------------------------

This budget holds as run D left it. The section `Budget for the benches to
come`_ replaces it.

The bound is 60 minutes, or 3600 s, of which run D used 2429 s. The remaining
1171 s hold about 2225 CPU seconds at the 95 % load that the block sign-off
keeps on two processors. Each share below is estimated from run D at 0.28 CPU
seconds a simulated microsecond with the ring running, which the current bench
gives (578 CPU seconds over 27 runs of 70 us, less about 2 s a run for loading
the netlist and its operating point), and 1.3 times that where trnoise sources
or the timer's logic add time points and devices.

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - Item
     - How it is reckoned
     - CPU seconds
     - Wall time
   * - Run D as it stands
     - measured
     - 4203 in ngspice
     - 2429 s
   * - Rejection pairs of the psrr bench
     - 3 corners, 3 temperatures and 2 phases, 18 runs of 20 us settling and
       one whole period of the 10 kHz tone, with both tones in one run:
       18 x (2 + 120 x 0.28)
     - 641
     - 337 s
   * - Jitter bench
     - one run at tt of 100 whole periods after 20 us, 520 us at 1.3 times
       the cost, and a static check of the trnoise sizing
     - 211
     - 111 s
   * - Rail bench
     - 3 corners of idle and counting at -25, 27 and 80 C, 18 cases of at most
       200 us at 1.3 times the cost: 18 x (2 + 200 x 0.28 x 1.3)
     - 1346
     - 708 s
   * - Model bench
     - 3 corners of 23 operating points, as the drift bench takes 27 s for them,
       and 7 transients of 70 us for the frequency at five temperatures and two
       more supplies
     - 535
     - 282 s
   * - Whole CI with the benches to come
     -
     - 6936
     - 3867 s, 64 min 27 s

The benches to come do not fit as they are reckoned here. They miss by about
4.5 minutes, or 510 CPU seconds. Each of these would close it, and none is
taken here.

* Guard rings contacted every 10 um in place of at the minimum pitch, with every
  ring still closed and contacted on each side. The extracted block then holds
  3594 wire resistors in place of 8930, and a 70 us transient ran 12 % faster in
  the runs S (14.6 s against 16.6 s, two at a time). Over the 6900 CPU seconds
  above that saves about 800. One contact a side saves 23 % and a netlist with
  VSS merged whole 30 %, but those weaken the rings or change what is signed off.
  The layout check, DRC and LVS of every cell must be run again after such a
  change, and the primitives are signed off on their own rings.
* Rail cases of 100 us in place of 200 us, which still hold about 11 whole
  periods at ss after 20 us of settling, save about 650 CPU seconds.
* A rejection pair over one tone period is already counted. Four whole periods
  of the 10 kHz tone, as the rejection issue first measured, would add about
  1500 CPU seconds, so that bench must stay at one period or share its runs.

A slower machine stretches every figure here. A run of one bench took 1.1 to
1.7 times as long in run A as in run B, so run D would take 45 to 69 minutes on
run A's machine.

The jitter bench and the cuts that make room for it
---------------------------------------------------

The jitter bench runs one transient at tt with 32 noise sources and
``reltol=1e-4``. Its runs T3 and T4 of the guide "Period jitter from device
noise", 580 us each, took 653 and 497 s, each on one processor beside other
simulations, two to three times the share of 211 CPU seconds that the budget
above gave it. The bench now stops at 550 us, which still holds 100 periods from
30 us with at least 14 us to spare at tt.

The fresh-clone run of the commit that added the bench, pinned to two processors
on a quiet machine, took 3657 s and stopped before its hand checks. Its
specification phase took 3136 s, with 1439 CPU seconds in startup, 1363 in psrr,
751 in resistor_tc, 720 in current, 692 in supply, 496 in jitter, 453 in drift,
86 in mismatch and 14 in psrr_ac. That run also drew every guard ring with a cut
about every 10 um in place of at the minimum pitch. The extracted block then held
3720 wire resistors in place of 8102, but each bench's CPU seconds stayed within
a few per cent of run G's, and the fault ``pnp_ratio_one_to_one`` ended its run
at tt in an ngspice overflow, so the rings went back to the minimum pitch. A
two-run comparison of the current bench beside other simulations had read 32.0 s
against 61.8 s, which the whole run did not bear out.

Three cuts follow instead. The drift, supply and current benches stop at 64 us in
place of 70 us, since the sixth falling edge from 20 us comes by 61 us at the
slowest point, 147 kHz at ss and 80 C. That takes about 8 % off 2600 CPU seconds.
The jitter bench's shorter run takes about 5 % off its own. The block's hand
checks after sign-off run two at a time. No two-processor run of the commit that
makes these cuts was timed for this guide.

Longer resistor units
---------------------

Run N profiled 20 us of the psrr bench's deck on the extracted block of run L.
Of 7.92 s of transient analysis over 2384 Newton iterations, 4.98 s went to
loading the devices and 1.87 s to factoring the matrix. The same run on a copy
of the kit's resistor models, in which the body of res_xhigh_po keeps its value
at zero volts, took 2.55 s with 0.77 s of loading over 2307 iterations. That
copy served only the profile. The 134 res_xhigh_po units of the extracted
block, 124 in the bandgap's array and 10 in the ring's filter, therefore took
about 4.2 s, more than half of the run.

The bandgap's array now uses units of 36.8 um, twice as long as before. Each
group keeps its resistance with half as many units, R1, R2 and R3 of 2, 10 and
48, and the array holds 62 units with its dummies where it held 124. The guide
"Bandgap layout results" gives its layout in the section "Longer resistor
units". On the netlist of the new layout the same 20 us took 4.13 s in run N,
with 2.02 s of loading and 1.62 s of factoring, 48 % less than before. The
ring's filter keeps its ten 0p35 units, which would save about 7 % more,
because lengthening them redraws the ring, whose wire capacitance the sizing
takes as an input.

The drift bench's operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign-off of the new layout, on eight processors, found two operating
points that the drift bench no longer solved. With the kit's resistor
coefficients restored at ss, Newton's first attempt at one fresh point
overflowed a resistor body's expression, and ngspice's error voided the run of
``resistor_tc`` although source stepping then solved the point. Under the fault
``pnp_ratio_one_to_one`` at ss, the transient at 27 C began from a solution with
VREF at 3.68 V, solved from the end of the transient before, and held it to the
end, which voided that run too. A 1e14 Ohm shunt on every node alone removed the
overflow and moved VREF by under 1 uV at every point, but the first transient's
operating point at ss and -25 C then failed source stepping, and ngspice's
transient fallback left VREF at -11754 V.

The drift bench is now typed out by ``benches/write_bandgap_benches.py``, which
starts every operating point from nodesets at the block's nominal solution at
tt and 27 C, as the mismatch bench does, keeps the shunts and solves each
transient's operating point afresh after a reset. Runs of the drift deck at tt,
ss and ff, of the restored deck at ss and of the fault at tt and ss, each cut
to 2 us a transient, then solved every point with no ngspice error, and each
transient at -25, 27 and 80 C began within 0.1 mV of the operating point at its
temperature.

Run R
~~~~~

Run R timed the commit that makes these changes on two processors of a quiet
machine. Its specification phase took 2618 s and its faults 261 s, and the whole
run ended in 53 min 42 s, within the bound of 60 minutes by 6 min 18 s. The
watcher counted 5065 CPU seconds in the specification rows and 417 in the two
simulated faults.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench or fault
     - Runs
     - CPU seconds
     - Longest run
   * - psrr
     - 9
     - 1286
     - 257
   * - startup
     - 9
     - 1257
     - 204
   * - current
     - 27
     - 593
     - 43
   * - supply
     - 9
     - 581
     - 98
   * - jitter
     - 1
     - 432
     - 432
   * - resistor_tc
     - 3
     - 427
     - 165
   * - drift
     - 3
     - 326
     - 125
   * - mismatch
     - 120
     - 145
     - 2
   * - psrr_ac
     - 9
     - 18
     - 3
   * - fault r2_halved, drift bench
     - 3
     - 216
     - 82
   * - fault pnp_ratio_one_to_one, drift bench
     - 3
     - 201
     - 73

No two-processor run of the commit before was made, so the whole run has no
measured figure before the change. Run N gives one that does not depend on the
load of the machine. The current bench at tt, 27 C and 1.8 V, 64 us, took
31.5 s of transient analysis on the netlist of run L and 13.1 s on that of run
R, each alone on one processor, with loading down from 20.5 to 6.5 s and
factoring from 6.8 to 5.0 s. The same run took 21 CPU s inside run R, where two
simulations share the machine's memory, so each bench's CPU seconds in a
two-processor run stand about 1.6 times above its time alone.

The jitter bench takes 432 CPU s, twice the share of 211 that the budget above
gave it, because of its tighter tolerance. The whole run still ends within the
bound, with about 720 CPU seconds left at the load that the block sign-off
keeps on two processors. That does not hold the rail bench and the model bench
as the budget above reckons them, 1346 and 535 CPU seconds. The current bench's
0.34 CPU seconds a simulated microsecond in run R would make 18 rail cases of
200 us about 1600 CPU seconds. The levers left are rail cases of 100 us, the
ring's ten filter units at twice their length, and a model bench that reuses the
drift bench's operating points. None of them is taken here.

Figures before and after the longer units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run L gives the figures before and run R the figures after. The worst figure of
each row over the corners is given.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Run L
     - Run R
     - Where in run R
   * - vref_drift, at most 1 %
     - 0.2083 %
     - 0.2095 %
     - ss
   * - vref_sigma, at most 0.01
     - 0.00774
     - 0.00695
     - ss
   * - vref_psrr_10k, at least 40 dB
     - 46.87 dB
     - 46.89 dB
     - ss, 80 C
   * - vref_psrr_1m, stretch, at least 20 dB
     - 27.09 dB
     - 27.07 dB
     - ff, 80 C
   * - freq_drift, at most 8 %
     - 2.259 %
     - 2.117 %
     - ff
   * - freq_supply, at most 2 %
     - 1.036 %
     - 0.949 %
     - ff, 80 C
   * - supply_current, at most 20 uA
     - 7.117 uA
     - 7.109 uA
     - ff, 80 C, 1.89 V
   * - startup_fast, at most 1000 us
     - 17.75 us
     - 17.69 us
     - tt, -25 C
   * - startup_slow, at most 1000 us
     - 0 us
     - 0 us
     - every point
   * - vref_drift_resistor_tc, at most 1 %
     - 0.3283 %
     - 0.3264 %
     - tt
   * - freq_drift_resistor_tc, at most 8 %
     - 1.428 %
     - 1.453 %
     - ff
   * - vref_psrr_ac_10k, at least 40 dB
     - 43.65 dB
     - 43.67 dB
     - ss, 80 C
   * - vref_psrr_ac_1m, at least 20 dB
     - 27.02 dB
     - 26.99 dB
     - ff, 80 C
   * - period_jitter, stretch, at most 1000 ppm
     - 1025.0 ppm
     - 1059.4 ppm
     - tt, a fresh draw each run
   * - ring_frequency, 196 to 204 kHz
     - 199.43 kHz
     - 199.49 kHz
     - tt
   * - area, stretch, at most 30000 um2
     - 28232 um2
     - 28511 um2
     - the block's bounding box

Every move is of the size of the scatter that the section `Scatter of a
settled transient`_ gives, except vref_sigma, whose 40 samples draw other mismatch on
the new layout, and the area, which grows by the bandgap's 2.6 um of width. The
bandgap's wire capacitance fell from 1307 to 1207 fF. Both drift faults are
caught in run R, ``pnp_ratio_one_to_one`` at 10.34 to 10.72 % and ``r2_halved``
at 5.297 to 5.300 %.

Seventy per cent of the CPU
---------------------------

A fresh-clone run of ``.ci/run`` pinned to two processors of a slow host took
81 min 2 s, with 7624 CPU seconds of ngspice in the block's rows and 798 in its
faults, the design review's finding L25. This section takes the block's rows
and faults to at most 70 % of their CPU seconds, measured side by side on one
host, with every row, corner, temperature, supply point, sample and measured
period kept and extraction at "rc".

Runs side by side
~~~~~~~~~~~~~~~~~

Each pair runs ``.ci/run`` on two fresh clones at once, each with an empty
HOME and a Python virtual environment of its own, pinned to two processors of
its own by ``taskset``, the second started 90 s after the first. The clone
before is the commit "Copy the lock with the receiver's and the trimmed
bandgap's limits, and list their open rows", whose benches and layouts are
those of the commit that the repair names, since that commit's lock no
longer matches and its sign-off would stop there.

.. list-table::
   :header-rows: 1
   :widths: 8 40 18 34

   * - Run
     - Commit
     - Processors
     - Result
   * - P
     - before, as above
     - 0 and 1
     - exit 0 in 38 min 23 s. While P and Q ran, the scatter runs S2 ran on
       processors 4 and 5 for their first 19 minutes
   * - Q
     - "Contact the p-tap guard rings every 10 um, and take the short
       transients' figures from 10 us and the fast start-up's reference from
       30 us"
     - 2 and 3
     - exit 0 in 26 min 31 s
   * - P2
     - before, as above
     - 2 and 3
     - exit 0 in 36 min 56 s. While P2 and Q2 ran, the profile runs T ran on
       processor 4
   * - Q2
     - "Open every bench with its title alone, and give each bench's method
       in the guide that gives its figures", whose benches and layouts are
       those of Q
     - 0 and 1
     - exit 0 in 26 min 37 s

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Bench or fault
     - P
     - Q
     - P2
     - Q2
     - Q and Q2 against P and P2
   * - startup
     - 875
     - 673
     - 850
     - 644
     - 0.763
   * - psrr
     - 798
     - 562
     - 800
     - 567
     - 0.707
   * - current
     - 481
     - 250
     - 450
     - 285
     - 0.575
   * - supply
     - 398
     - 241
     - 379
     - 240
     - 0.619
   * - resistor_tc
     - 332
     - 210
     - 305
     - 214
     - 0.666
   * - jitter
     - 315
     - 214
     - 286
     - 217
     - 0.717
   * - drift
     - 217
     - 139
     - 210
     - 134
     - 0.639
   * - mismatch
     - 106
     - 69
     - 103
     - 66
     - 0.646
   * - psrr_ac
     - 15
     - 9
     - 12
     - 9
     - 0.667
   * - Rows
     - 3536
     - 2367
     - 3394
     - 2377
     - 0.685
   * - fault r2_halved, drift bench
     - 174
     - 108
     - 177
     - 105
     - 0.607
   * - fault pnp_ratio_one_to_one, drift bench
     - 157
     - 109
     - 165
     - 107
     - 0.671
   * - Rows and faults
     - 3866
     - 2584
     - 3735
     - 2589
     - 0.681

Each cell is the watcher's count of CPU seconds. The rows and faults take
0.668 of their CPU seconds in the first pair and 0.693 in the second. The
specification phase took 1858 s in P, 1234 s in Q, 1774 s in P2 and 1242 s in
Q2, and the fault phase 206, 138, 212 and 140 s.

What changed
~~~~~~~~~~~~

The p-tap guard rings take a licon and an mcon cut about every 10 um on each
side. Every ring stays closed, listed, marked and contacted on each side of its
opening, the layout check passes on every cell with and without its list, and
DRC and extraction pass on every primitive and block cell, and LVS on every
cell that holds a device, in runs Q and Q2.
The extracted block holds 4068 wire resistors in place of 8642, 2859 of them
on VSS in place of 7433. The n-tap rings keep the minimum pitch. With them at
10 um too, an eight-processor sign-off of the work tree caught neither drift
fault, because Magic's resistance extraction of each fault's layout left one
PNP unit's collector on a node of its own ("Magic changed the circuit", with
"port VSS lacks 1 pnp_05v5_w3p40l3p40 collector" under
``pnp_ratio_one_to_one``). With the n-tap rings at the minimum pitch,
``signoff extract`` passed on both faults' layouts, and runs Q and Q2 caught
every fault.

The drift, supply and current benches take their figures over five whole
periods from the first falling edge after 10 us in place of 20 us and end at
54 us in place of 64 us, and the start-up bench's fast run takes its reference
from 30 us in place of 40 us and ends at 75 us in place of 90 us. Read from run
P's own waveforms, the window from 10 us moves the current by at most 1.37 %,
the frequency by at most 0.108 % (ff, 27 C) and ``freq_shift_pct`` by at most
0.058 points against the window from 20 us. The reference from 30 us moves
the fast run's reference frequency by at most 0.073 % (ff, 80 C) and leaves
every ``settle_fast_us`` as it was.

Runs T were made with ngspice alone on one processor, one after the other, on
the current bench's deck at tt, 27 C and 1.8 V with ``rusage all``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Netlist and deck
     - Analysis
     - Loading
     - Factoring
     - Iterations
   * - run P's netlist, 64 us
     - 12.05 s
     - 5.92 s
     - 4.64 s
     - 6621
   * - run Q's netlist, 64 us
     - 8.91 s
     - 5.24 s
     - 2.37 s
     - 6673
   * - run Q's netlist, 54 us
     - 7.87 s
     - 4.67 s
     - 2.06 s
     - 5795

The rings take 26 % off a transient, nearly all of it in factoring, and the
shorter run 12 % more. The kit's res_xhigh_po bodies now take about two fifths
of a transient, 3.7 s of run P's 12 s as a copy of the kit's models with
constant bodies showed, and the wire resistors a quarter.

Levers weighed and left
~~~~~~~~~~~~~~~~~~~~~~~

* A short pair of runs for the 1 MHz rejection. The 1 MHz tone and the ring's
  kick at five times its frequency, 997 kHz at tt, lie too close for a short
  window to tell apart, so the kick stays in the residue. Read from run P's
  own runs, a window of 10 to 40 us gives a residue of 12 to 14 % of the signal
  at tt and 27 C, and of 10 % at -25 and 80 C, past the tenth that the residue
  check allows, where the window of 100 us gives 6.2 %. At ss and ff every
  short window stays under 3.4 %. The psrr bench keeps its three runs of
  130 us.
* Figures from 5 us. Read from run Q2's own waveforms, they move the current
  by up to 2.7 % and ``freq_shift_pct`` at ff and 27 C to 0.972 %, 0.200
  points from run P's 0.772 %, more than that point's window scatter of 0.189
  points below, so the benches keep 10 us.
* The start-up bench's slow run. The ring starts 637 to 775 us into the ramp,
  and until then every time point lies at the run's maximum step of 100 ns,
  which is no lever. Runs of the slow deck at tt and 27 C, cut at 0.7 and
  0.85 ms on the netlist with every ring at 10 um, spent 7009 of 8601 time
  points and 22.7 of 35.1 s before 0.7 ms. The last 50 us hold the five periods
  after the ramp at 147 kHz with 9 us to spare.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Run P gives the figures before and run Q the figures after. Runs P2 and Q2 gave
the same figures, but for the jitter draw. Each row gives the worst figure over
its points and the largest move at one point.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 38

   * - Row
     - Run P, worst
     - Run Q, worst
     - Largest move, and the scatter of that point
   * - vref_drift
     - 0.2095 % at ss
     - 0.2095 % at ss
     - -0.0002 points at ff
   * - vref_sigma
     - 0.006954 at ss
     - 0.006951 at ss
     - -0.000003 at ss
   * - vref_psrr_10k
     - 46.89 dB at ss, 80 C
     - 46.90 dB at ss, 80 C
     - +0.07 dB at ss, -25 C
   * - vref_psrr_1m, stretch
     - 27.07 dB at ff, 80 C
     - 27.07 dB at ff, 80 C
     - +0.06 dB at tt, 27 C
   * - freq_drift
     - 2.117 % at ff
     - 2.125 % at ff
     - +0.008 points at ff
   * - freq_supply
     - 0.949 % at ff, 80 C
     - 1.009 % at ff, 80 C
     - +0.125 points at ff, 27 C, whose window scatter is 0.189 points
   * - supply_current
     - 7.109 uA at ff, 80 C, 1.89 V
     - 7.066 uA there
     - -1.76 % at tt, 27 C, 1.71 V, whose window scatter is 1.81 %
   * - startup_fast
     - 17.69 us at tt, -25 C
     - 17.69 us at tt, -25 C
     - +0.004 us at ff, -25 C
   * - startup_slow
     - 0 us
     - 0 us
     - none
   * - vref_drift_resistor_tc
     - 0.3264 % at tt
     - 0.3265 % at tt
     - +0.0001 points at ff
   * - freq_drift_resistor_tc
     - 1.453 % at ff
     - 1.370 % at ff
     - -0.083 points at ff
   * - vref_psrr_ac_10k
     - 43.67 dB at ss, 80 C
     - 43.67 dB at ss, 80 C
     - -0.10 dB at ff, 27 C
   * - vref_psrr_ac_1m
     - 26.99 dB at ff, 80 C
     - 26.99 dB at ff, 80 C
     - -0.07 dB at ff, 27 C
   * - period_jitter, stretch
     - 1001.7 ppm
     - 1012.8 ppm
     - a fresh draw each run, 921.4 and 944.6 ppm in P2 and Q2
   * - ring_frequency, stretch
     - 199.49 kHz
     - 199.47 kHz
     - -0.011 kHz
   * - area, stretch
     - 28511 um2
     - 28511 um2
     - none

Every move lies inside the scatter of its point. The two faults are caught in
runs Q and Q2 as in P and P2.

Scatter from window to window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run S2 is ``make scatter`` on the work tree of run P's commit, with
``signoff/scatter.toml``: the current bench's transient run on to 250 us at
each of its 27 points, on two processors. The spreads below are the greatest
less the least over windows of five whole periods one after the other from
10 us, 12 windows at ff, 9 at tt and 7 at ss, as
``latwick.studies.window_scatter`` reads them. The shift is that of the k-th
window of the 1.71 and 1.89 V runs against the k-th window of the 1.8 V run.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Frequency, 1.71, 1.8 and 1.89 V
     - Current, 1.71, 1.8 and 1.89 V
     - ``freq_shift_pct`` at -25, 27 and 80 C
   * - tt
     - 0.030 to 0.128 %
     - 0.83 to 2.47 %
     - 0.068, 0.148 and 0.052 points
   * - ss
     - 0.012 to 0.026 %
     - 0.55 to 1.34 %
     - 0.022, 0.020 and 0.015 points
   * - ff
     - 0.082 to 0.336 %
     - 1.72 to 4.23 %
     - 0.362, 0.190 and 0.202 points

Budget for the benches to come
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The current bench of runs Q and Q2 costs 0.17 CPU seconds a simulated
microsecond with the ring running, 250 and 285 CPU seconds over 27 runs of
54 us, less about 0.6 s a run for the netlist and its operating point, as
a mismatch sample costs. Each share below is reckoned from that, and 1.3 times
that where the timer's logic adds time points and devices. The wall time
follows from the 95 % load that the block sign-off keeps on two processors.

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - Item
     - How it is reckoned
     - CPU seconds
     - Wall time
   * - Run Q2 as it stands
     - measured, beside run P2
     - 2589 in the block
     - 1597 s
   * - Rail bench
     - 3 corners of idle and counting at -25, 27 and 80 C, 18 cases of
       100 us, which hold the full carry and both window edges after the
       counter's preload, at 1.3 times the cost: 18 x (1 + 100 x 0.17 x 1.3)
     - 416
     - 219 s
   * - Model bench
     - 3 corners of 23 operating points and 9 transients of 54 us for the
       frequency at the temperatures and supplies of the fit and at others:
       3 x (5 + 9 x 54 x 0.17)
     - 263
     - 138 s
   * - Receiver benches
     - the architecture's share for the receiver's four benches
     - 600
     - 316 s
   * - Trimmed bandgap benches
     - the bandgap alone, which holds no ring: about 150 operating points
       and AC runs of about 1 s each, with room for the search
     - 200
     - 105 s
   * - Whole CI with the benches to come
     -
     - 4068
     - 2375 s, 39 min 35 s

The whole run fits within the bound of 60 minutes on this host with about 20
minutes to spare. The slow host that measured 81 min 2 s counted 8422 CPU
seconds in the block's rows and faults, 2.18 and 2.25 times runs P and P2, and
took 2.11 and 2.19 times their wall time. At 2.19 times, the run above with the
benches to come would take 86 min 41 s there, within its bound of 90 minutes.
A rail case of 200 us, which the architecture allows, would add 416 CPU seconds
and take that host past 90 minutes, so the rail bench is to measure 100 us a
case. Runs Q and Q2 each shared the machine with another CI run, so their wall
times stand above what a quiet machine gives.

With the rail and model benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run W is ``.ci/run`` on a fresh clone of the commit that adds the shared-rail
bench, and run A1 on a fresh clone of the commit that adds the model bench,
each with an empty HOME and pinned to two processors of this host, and neither
beside another CI run. They ended with exit 0 in 33 min 44 s and 41 min 19 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench or fault
     - Run W
     - Run A1
     - Share
   * - startup
     - 742
     - 804
     -
   * - psrr
     - 604
     - 744
     -
   * - rail
     - 454
     - 468
     - 416
   * - current
     - 280
     - 404
     -
   * - supply
     - 268
     - 325
     -
   * - jitter
     - 232
     - 324
     -
   * - model
     -
     - 252
     - 263
   * - resistor_tc
     - 230
     - 244
     -
   * - drift
     - 151
     - 182
     -
   * - mismatch
     - 72
     - 101
     -
   * - psrr_ac
     - 10
     - 10
     -
   * - faults r2_halved and pnp_ratio_one_to_one
     - 243
     - 251
     -

The rail bench of run A1 releases the timer after three idle periods in place
of five, and its transients are 15 us shorter. Yet every bench that both runs
hold counted more in run A1, 21 % in all, so this host ran slower through run
A1 than through run W, and its wall time and CPU seconds only compare with a run
beside it. Scaled to run W's speed by those benches, the rail bench would have
counted about 386 CPU seconds, within its share, as the guide "Shared-rail
bench" gives. The model bench took 252 against its share of 263.

Two parts still to come remain: the receiver's benches at the architecture's
share of 600 CPU seconds and the trimmed bandgap at 200, about 421 s at the
95 % load on two processors. Run A1 with them would take about 2900 s, 48 min
20 s, within the bound of 60 minutes by 11 minutes at run A1's speed.

The slow host of the finding L25 counted 8422 CPU seconds in the block's rows
and faults before the cuts. At the side-by-side ratio of 0.681 the same benches
after the cuts would count 5735 there. Run A1 counted 3390 in them, the rows
less the rail and model benches and the two faults, so the slow host runs at
1.69 times run A1's CPU seconds. At that factor, run A1 with the parts still to
come would take about 81 min 40 s there, within 90 minutes.
