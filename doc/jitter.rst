Period jitter from device noise
===============================

This guide shows you how the block's period jitter is measured, where the noise
that makes it comes from, and how far the figure can be trusted. The
specification's stretch row ``period_jitter`` bounds the RMS period jitter from
device noise at tt, as a share of the period. The bench ``jitter`` gives it as
``period_jitter_ppm``.

The bench
---------

``benches/jitter.sp`` runs one transient of 550 us of the extracted whole block
at tt, 27 C and 1.8 V. The ring starts at once from the operating point, as in the
other transient benches, and ``python3 -m latwick.characterisation.jitter``
times 100 whole periods of CLK's rising edges from 30 us on. A run that holds
fewer fails. The figure is the sample spread of the 100 periods over their mean.

ngspice runs no device noise in a transient, so the bench places a trnoise
current source beside each device whose noise moves the period.
``python3 -m latwick.characterisation.noise_sources`` sizes every source from
``.noise`` of its device at its operating point and types out both the bench
and ``benches/jitter_noise.json``, which lists each density. A test sizes them
afresh and compares both files.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Why they are in
   * - The five starving NMOS MS
     - Each sets the current that discharges its ring node over the slow edge.
   * - The ring switches MN and MP
     - MN carries the starving current in the slow edge, and MP pulls the node
       up. Each conducts for part of the period only.
   * - M1 to M4, M8 to M13, B1 to B3, and the bodies of R1, R2 and R3
     - Their noise reaches VREF, and VCTRL follows VREF through the filter, so
       it moves all five starving currents at once.
   * - The filter resistor's body
     - Its noise reaches VCTRL directly.

Noise densities and their sizing
--------------------------------

Each device's port, drain to source for a MOSFET and emitter to its grounded
base and collector for a PNP, is biased at the node voltages of its operating
point, and meets its bias through a noiseless 1 Ohm. The noise voltage there is
then the port's current noise. The bandgap's devices take the block's operating
point at tt, 27 C and 1.8 V. The ring's take one stage in the middle of its slow
edge, its node at VDD less half of the ring PMOS's threshold of 0.932 V, or
1.334 V, where MS passes 686.8 nA at VGS 1.0016 V and VDS 0.976 V with gm 2.834
uS. MP takes the same drain voltage with its gate at VSS, as in the stage's
rise. Fingers follow the layout, and a group of n fingers takes n times the
density of one.

The thermal density is the mean over 1 to 10 MHz. The flicker part is fitted as
K / f^alpha from the densities at 300 Hz and 3 kHz less the thermal density,
below the band of 2 to 200 kHz that the period sees. The kit draws the body of
res_xhigh_po without noise and gives it only to the end contacts, so each
resistor body takes the thermal current 4kT/R of the resistance that the group
shows at its operating point: 108.8 kOhm for R1, 544.0 kOhm for R2, 2611 kOhm
for R3 and 1084 kOhm for the filter resistor.

.. list-table:: Densities at tt, 27 C and 1.8 V, with their trnoise amplitudes
   :header-rows: 1
   :widths: 30 14 22 17 17

   * - Source
     - Thermal, A2/Hz
     - Flicker, K / f^alpha in A2/Hz
     - NA
     - NAMP
   * - M1, two 2/16 fingers
     - 6.59 x 10^-26
     - 7.66 x 10^-23 / f^1.00
     - 4.06 x 10^-10 A
     - 1.56 x 10^-11 A
   * - M2, two 2/16 fingers
     - 6.59 x 10^-26
     - 7.66 x 10^-23 / f^1.00
     - 4.06 x 10^-10 A
     - 1.56 x 10^-11 A
   * - M3, four 2/16 fingers
     - 1.31 x 10^-25
     - 1.48 x 10^-22 / f^1.00
     - 5.72 x 10^-10 A
     - 2.17 x 10^-11 A
   * - M4, four 2/16 fingers
     - 1.32 x 10^-25
     - 1.54 x 10^-22 / f^1.00
     - 5.74 x 10^-10 A
     - 2.21 x 10^-11 A
   * - M8, four 10/3 fingers
     - 2.52 x 10^-25
     - 3.64 x 10^-22 / f^0.84
     - 7.94 x 10^-10 A
     - 9.97 x 10^-11 A
   * - M9, four 10/3 fingers
     - 2.52 x 10^-25
     - 3.64 x 10^-22 / f^0.84
     - 7.94 x 10^-10 A
     - 9.97 x 10^-11 A
   * - M10, two 5/2 fingers
     - 4.91 x 10^-25
     - 5.12 x 10^-21 / f^0.84
     - 1.11 x 10^-9 A
     - 3.73 x 10^-10 A
   * - M11, two 5/2 fingers
     - 5.50 x 10^-25
     - 6.05 x 10^-21 / f^0.84
     - 1.17 x 10^-9 A
     - 4.05 x 10^-10 A
   * - M12, two 2/16 fingers
     - 6.37 x 10^-26
     - 7.08 x 10^-23 / f^1.00
     - 3.99 x 10^-10 A
     - 1.50 x 10^-11 A
   * - M13, two 2/16 fingers
     - 6.37 x 10^-26
     - 7.09 x 10^-23 / f^1.00
     - 3.99 x 10^-10 A
     - 1.50 x 10^-11 A
   * - B1, one unit
     - 1.64 x 10^-25
     - 9.14 x 10^-21 / f^1.00
     - 6.41 x 10^-10 A
     - 1.69 x 10^-10 A
   * - B2, eight units
     - 1.63 x 10^-25
     - 5.57 x 10^-21 / f^1.00
     - 6.37 x 10^-10 A
     - 1.32 x 10^-10 A
   * - B3, one unit
     - 2.03 x 10^-25
     - 1.19 x 10^-20 / f^1.00
     - 7.12 x 10^-10 A
     - 1.93 x 10^-10 A
   * - R1 body
     - 1.52 x 10^-25
     - none
     - 6.17 x 10^-10 A
     - 0
   * - R2 body
     - 3.05 x 10^-26
     - none
     - 2.76 x 10^-10 A
     - 0
   * - R3 body
     - 6.35 x 10^-27
     - none
     - 1.26 x 10^-10 A
     - 0
   * - Filter resistor body
     - 1.53 x 10^-26
     - none
     - 1.96 x 10^-10 A
     - 0
   * - MS of each stage, 0.55/16.49
     - 9.62 x 10^-26
     - 5.20 x 10^-22 / f^0.84
     - 4.91 x 10^-10 A
     - 1.19 x 10^-10 A
   * - MN of each stage, 1/0.5, gated
     - 7.64 x 10^-25
     - 9.99 x 10^-20 / f^0.84
     - 1.38 x 10^-9 A
     - 1.65 x 10^-9 A
   * - MP of each stage, 0.42/1, gated
     - 4.56 x 10^-25
     - 6.13 x 10^-20 / f^1.00
     - 1.07 x 10^-9 A
     - 4.38 x 10^-10 A

trnoise draws a white sample of rms NA every NT and joins the samples by straight
lines, which gives the one-sided density 2 NA^2 NT at low frequency. Its 1/f part
of amplitude NAMP and exponent alpha gives 2 NAMP^2 NT (2 pi f NT)^-alpha, which
for alpha of 1 is NAMP^2 / (pi f). So each source takes

* NA = sqrt(S_thermal / (2 NT)), and
* NAMP = sqrt(K (2 pi NT)^alpha / (2 NT)).

NT is 200 ns. Outside sign-off, trnoise of 1 nA at 50 ns into a noiseless 1 Ohm
gave, over 20 ms and 8192-point spectra, 1.023, 0.988, 0.931 and 0.506 times
2 NA^2 NT over 10 to 100 kHz, 0.1 to 1 MHz, 1 to 3 MHz and 3 to 10 MHz, the
roll-off of the straight-line joins. At 200 ns the same roll-off sits four times
lower, within 2 % up to 300 kHz and 24 % down at 1 MHz. A 1/f source of 1 nA at
alpha 1 read f S(f) of 2.4 to 5.6 x 10^-19 A2 from 10 kHz to 3 MHz in one 3.3 ms
run against NAMP^2 / pi, 3.18 x 10^-19.

A switch conducts for only part of the period. A source left at its on-state
density while its switch is off drives the open node on its own. In a run with
only the five MP sources so left, the period spread read 471 ppm on the first
ring node, against 233 ppm with them gated and 228 ppm with every source at zero
amplitude, as the section `Results`_ gives. Each switch's source is therefore
gated by the stage's input, through a smooth step of 30 mV about the trip point,
VDD less the PMOS threshold, 0.868 V: MN's on above it and MP's below.

Left out, and why it is small
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* The start-up devices M5 to M7 are off once the core runs, and M6's gate sits
  at VSS.
* The Schmitt trigger and the buffer move CLK's edges but not the ring's period.
  Their noise times each edge anew, so it adds to the period spread twice an
  edge's timing noise. By hand, with 0.3 mV rms at the Schmitt trigger's input
  against the ring node's slope of 1.4 V/us, that is about 0.3 ns a period, or
  60 ppm, under 1 % of the variance measured.
* The MIM capacitors are noiseless, and the extracted wire resistance, a few
  ohms in each path, adds thermal noise far below that of the devices it feeds.
* The resistors' end contacts carry the only noise that the kit gives a
  res_xhigh_po unit, and the bodies' noise stands for it.

The static check
----------------

``python3 -m latwick.characterisation.noise_check`` holds the sizing of MS
against ``.noise`` in ``make test``. One starving NMOS at its slow-edge bias drives
a noiseless 100 kOhm with 16 pF across it, and its drain reaches the output
through 10 pF into a noiseless 1 MOhm, a band of 16 to 100 kHz. ``.noise`` of
the device's own models gives the output noise integrated from 100 Hz to 100
MHz. A 20 ms transient of the same circuit with the device's trnoise source
beside it gives the output's sample variance from 200 us on. The two must agree
within 20 %, which the sampling error of about 2 % leaves clear.

Three runs of the command on the commit that adds this guide read the variance
ratios 0.951, 0.960 and 0.926, with 12.818 uV rms by ``.noise`` against 12.33
to 12.56 uV rms by the transient. The transient stays about 5 % low, from the
roll-off of the straight-line joins in the band's upper tail, and its spread
between runs is the sampling error above.

trnoise repeats from no seed
----------------------------

signoff writes ``.option seed=1``, and ngspice sets its random seed to 1 by
default. Two runs of the same trnoise deck gave different samples all the same,
and so did runs with ``set rndseed=7`` in ``.spiceinit``, ``option seed=3`` in
``.spiceinit`` and ``setseed 5`` before the transient, in ngspice 45. The bench
therefore says so, and each run of it is a fresh draw. The rows that gate CI on
its figure, the hand check below, allow a factor of 2, against a sampling error
of the spread of 100 periods near 10 %.

Numerical floor
---------------

With ngspice's default tolerance, a 130 us run of the block without any noise
source timed its periods to a spread of 6838 ppm on CLK's fast edge and 404 ppm
on the first ring node's slow edge. The time step, at most 50 ns, leaves each
edge about 2 ns uncertain. With ``reltol=1e-4`` the same run read 144 and 39 ppm,
with ``trtol=1`` alone 1119 and 142 ppm, and with both 10 and 6 ppm, at 1.7,
1.6 and 2.3 times the CPU time. The bench uses ``reltol=1e-4``.

The noise sources bring a floor of their own. Each trnoise sample is a
breakpoint at which the transient shortens its step, and the gated sources add
B sources to the matrix. The full bench with every source present but at zero
amplitude read 396 ppm on CLK and 228 ppm on the ring node, against 233 and 56
ppm with no source at all. So a figure near 850 ppm holds its floor as about a
fifth of its variance, and the figure stands as an upper bound on the jitter
from device noise by about 10 %.

Results
-------

Each run below is the bench's deck as committed, or as noted, run by ``signoff
sim signoff/bandgap_vco.toml jitter --corner tt`` in a work tree of the commit
that adds this guide, at 580 us in place of the committed 550 us and with every
guard ring cut about every 10 um, which the guide "CI run time and budget" says
went back. The decompositions ran the same deck in ngspice with only some sources
in place, on the same extracted netlist, and read 100 periods from 30 us with
the bench's method.

.. list-table::
   :header-rows: 1
   :widths: 12 48 20 20

   * - Run
     - Sources
     - CLK
     - First ring node
   * - T1
     - all, the switches' sources not yet gated
     - 937 ppm
     - 851 ppm
   * - T2
     - all, as committed
     - 872 ppm
     - 806 ppm
   * - T3
     - all, as committed
     - 838 ppm
     - 784 ppm
   * - T4
     - all, as committed
     - 969 ppm
     - 956 ppm
   * - Z
     - all, at zero amplitude
     - 396 ppm
     - 228 ppm
   * - S1
     - the five MS alone
     - 427 ppm
     - 270 ppm
   * - S2
     - the five MS alone, white part only
     - 463 ppm
     - 276 ppm
   * - S3
     - the five MN alone, gated
     - 434 ppm
     - 227 ppm
   * - S4
     - the five MP alone, gated
     - 415 ppm
     - 233 ppm
   * - S5
     - the five MP alone, not gated
     - 546 ppm
     - 471 ppm
   * - B
     - the bandgap's and the resistors' alone
     - 922 ppm
     - 815 ppm

T2, T3 and T4 are draws of the same sources and spread by their sampling error,
about 10 % for 100 periods. T2's deck still printed its scale to the default
digits, and its last steps before the stop time printed as repeated times, which
stopped its post script. Its figures were read from its waveform outside the
bench by the same method, and the committed deck prints 15 digits. Against the floor of run Z, the five MS add about
145 ppm on the ring node, their white part alone about 156 ppm within the same
error, and the gated switches nothing that the floor lets you see. The
bandgap's noise through VCTRL makes nearly all of the rest. The specification's
row is met in each run, by 3 to 16 %. The three draws of the committed deck
average 893 ppm with a spread of 68 ppm, so a run of the bench can miss the
stretch bound, and its row then prints as missed.

The fresh-clone runs L and R of the guide "CI run time and budget" ran the
committed deck at 550 us, run L on the layout with resistor units of 18.4 um
and run R on the layout with units of 36.8 um. They read 1025.0 and 1059.4 ppm
on CLK, both over the specification's stretch bound of 1000 ppm, and signoff
printed the row as missed. A block sign-off of run R's netlist and deck on eight
processors, made before the drift bench changed, read 953.6 ppm. The fresh-clone
runs of ``.ci/run`` on eight processors of the commits "Run the block's benches
at the corner crossings, step the bandgap's loop and dip the supply, outside CI"
and "Catch the timer's planted fault by its mismatch line, which a passing run
never prints, and time the mismatches in ns", which leave the netlist and the
deck as in run R, read 1170.6 and 1054.7 ppm. With T2 to T4 these eight draws
average 993 ppm with a spread of 108 ppm, so a run misses the stretch bound
about one time in two. The hand check held the four fresh-clone runs at 1.43 to
1.64 times its estimate of 715 ppm.


The hand estimate
-----------------

``python3 -m latwick.characterisation.jitter_check`` estimates the jitter from the
same densities and holds the bench within a factor of 2 of it in ``make test``.

* Each slow edge lasts t = C dV / I, the node's 0.4987 pF over the PMOS threshold of
  0.932 V at the starving current of 686.8 nA, or 0.677 us. A current error
  averaged over the edge moves the edge's end by t times its share of I. The
  five edges are independent, so MS adds 5 (t / T)^2 times the variance of its
  averaged current over I^2. That variance is the integral of its density times
  sinc^2(f t) and times 1 - sinc^2(100 f T), the share of each frequency that
  the spread about the mean of 100 periods keeps. Sampling once a period folds
  the rest back into the series, so nothing above is lost.
* VCTRL moves all five currents by gm/I of itself, 4.126 /V, and the five slow
  edges with them, 5 t / T of the period. Its density comes from ``.noise`` of
  the bandgap's schematic with the filter and the five starving gates, each
  resistor body given its 4kT/R by a resistor beside a noiseless one of minus its
  value, weighted by sinc^2(f T) and by the same share of the record.

On run T3's period of 5.0112 us, the command gave 130.9 ppm from the five MS
and 703.6 ppm from VCTRL, 715.7 ppm together. The bench's 837.8 ppm is 1.17
times that. The hand part for MS alone lies within 10 % of the 145 ppm that runs
S1 and Z give it. A brick-wall cut at 2 kHz in place of the spread's soft cut
below one cycle a record gave 688 ppm.

Run time
--------

Runs T1, T3 and T4 took 585, 653 and 497 s, each on one processor beside other
simulations, and a noiseless run of the same length without the tighter
tolerance 474 CPU s. In run R the bench took 432 CPU s beside the other benches
on two processors, twice the share of 211 CPU s that the budget gave it. The guide "CI run time and budget" gives the bench's share
and the cuts that make room for it.

What was not run
----------------

* The jitter bench runs at tt only, as the specification's row asks. No run at
  ss or ff was made.
* The sizing takes each device's density at one operating point. The starving
  device's own density changes along its edge, and the bench's sources do not
  follow it.
* No bench timed with ``trtol=1`` beside ``reltol=1e-4`` was run at full length.
