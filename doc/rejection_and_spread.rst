Supply rejection with the ring running and the spread over 300 samples
=======================================================================

This guide shows you how the block's supply rejection is measured with the ring
running, how that figure compares with AC analysis, and how the mismatch bench
solves every sample. It ends with VREF's spread over 300 samples at tt, ss and
ff, on the schematic and after extraction, beside the 40 samples that the
specification's row takes.

The runs
--------

Every figure below names one of these runs. Each ``signoff sim`` run took the
extracted netlists with wire resistance unless it says ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Run
     - Commit
     - What was run
   * - P1
     - e680763
     - ``signoff sim signoff/bandgap_vco.toml psrr``, all three corners at
       -25, 27 and 80 C
   * - P2
     - e680763
     - ``signoff sim signoff/bandgap_vco.toml psrr_ac``, the same points
   * - P3
     - e680763
     - ``signoff sim signoff/block_parts.toml bandgap_rejection --corner tt``
       and ``bandgap_psrr --corner tt --at temp=27``, then
       ``python3 -m latwick.characterisation.rejection_check`` on the two
   * - P4
     - e680763
     - ``python3 -m latwick.studies.tone_separation`` on P1's run folder at
       tt and 27 C
   * - W
     - 98f237e and the work tree before it
     - at ss and 80 C, the psrr deck of 98f237e, the tones from 0, run for
       220 us by ngspice outside signoff and read with windows of 100 us
       from 20 us on. At tt and 27 C, the deck as first written, the tones
       from 20 us, read from 20 us under ``signoff sim``, and the same deck
       run for 320 us outside signoff and read from 120 and 220 us, beside
       the tones from 0 read from 20 us
   * - A2
     - e680763
     - P2's deck at tt and 27 C with its control lines replaced by an
       operating point and by one AC point at 10 kHz, by ngspice outside
       signoff
   * - S2
     - "Stand the ring VCO in the bandgap's free corner with its filter over the
       stages, split the ring's generator into its parts, and size the ring's
       loads for the extracted wiring"
     - ``signoff run signoff/bandgap_vco.toml`` in a work tree, the ring at
       200 kHz and one pair of runs holding both tones, which found the mixing
   * - W2
     - the same
     - S2's decks at tt and -25 C and at tt and 80 C, with the 10 kHz tone
       alone at 10 mV and with the 1 MHz tone alone at 30 mV, by ngspice
       outside signoff
   * - S3
     - "Read the 1 MHz rejection from its own pair of runs at 30 mV, narrow
       VREF's met4 run, and name the ring's sizing in the review"
     - ``signoff run signoff/bandgap_vco.toml`` in a work tree, three runs a
       point, the bench as it stands
   * - P6
     - the same
     - ``bandgap_rejection`` and ``bandgap_psrr`` at tt and 27 C, then
       ``python3 -m latwick.characterisation.rejection_check``, the method as it
       stands
   * - M0
     - 98f237e
     - the six runs of M1 with only the bandgap's nets as nodesets
   * - M1
     - c8a63b6
     - ``signoff sim signoff/bandgap_vco.toml mismatch --corner C --samples 300``
       for C of tt, ss and ff, after extraction and with ``--schematic``, six
       runs, read by ``python3 -m latwick.studies.mismatch_spread``
   * - C1
     - 484788b
     - ``.ci/run`` on a fresh clone, whose block sign-off gives the 40-sample
       rows

Rejection with the ring running
-------------------------------

The bench ``psrr`` runs three transients of the whole block. Each starts the ring
at once from the operating point, through the switch that pulls the first ring
node low for 100 ns, and adds its tones to VDD from the same instant, 10 mV at
10 kHz and 30 mV at 1 MHz. The first run holds the 10 kHz tone alone, and the
second and third hold it in opposite phase with the 1 MHz tone in phase and in
opposite phase. ``latwick.characterisation.rejection`` projects VREF and VDD on
each tone over the one whole 10 kHz period from 30 to 130 us, which holds 100
whole periods of the 1 MHz tone. It integrates each straight segment of the
waveform exactly. The 10 kHz tone is read from the first run against the mean of
the other two, in which every part that follows the 1 MHz tone cancels, and the
1 MHz tone from the second run against the third, which hold the same 10 kHz
tone.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is taken
   * - Signal
     - half the difference of the projections of VREF with the tone in phase
       and in opposite phase
   * - Residue
     - half their sum, the part of VREF at the tone that does not follow it,
       such as the ring's own kick
   * - Floor
     - the signal's half difference at a frequency that nothing drives, 30 kHz
       for the 10 kHz row and 1.03 MHz for the 1 MHz row
   * - ``psrr_10k_db``, ``psrr_1m_db``
     - 20 log10 of the tone read back from VDD over the signal

A figure whose residue or floor exceeds a tenth of its signal is not printed,
and the post script says which and by how much, so that the row fails as not
measured. A sine sampled every 50 ns and read as straight segments loses 0.8 %
at 1 MHz, and VREF loses the same, so the ratio is taken against the tone as
read back. Each tone must read back within 2 % of its amplitude.

The window starts at 30 us for two reasons, both from run W. A tone that
starts inside the window brings the loop's answer to its onset with it, and at
tt and 27 C that read the 10 kHz rejection as 45.74 dB, against 45.31 dB from a
window that starts 100 us after the tone. The tones therefore start with the
ring. VREF also settles for about 25 us after the ring starts. At ss and 80 C a
window from 20 us read a residue of 5.71 uV at 10 kHz, 9.1 % of the signal,
which falls to 1.71 uV from 25 us and 1.12 uV from 30 us, while the signal
stays within 0.1 %.

.. list-table:: Rejection of the extracted block at 200 kHz, run S3
   :header-rows: 1
   :widths: 10 10 16 16 16 16 16

   * - Corner
     - Temp.
     - 10 kHz, ring running
     - 10 kHz, AC
     - 1 MHz, ring running
     - 1 MHz, AC
     - Largest residue or floor
   * - tt
     - -25 C
     - 45.35 dB
     - 42.73 dB
     - 27.96 dB
     - 27.95 dB
     - 2.0 %
   * - tt
     - 27 C
     - 45.29 dB
     - 42.14 dB
     - 27.24 dB
     - 26.84 dB
     - 1.9 %
   * - tt
     - 80 C
     - 44.65 dB
     - 41.69 dB
     - 26.71 dB
     - 25.84 dB
     - 1.3 %
   * - ss
     - -25 C
     - 45.02 dB
     - 42.29 dB
     - 29.14 dB
     - 29.19 dB
     - 2.1 %
   * - ss
     - 27 C
     - 44.75 dB
     - 41.43 dB
     - 27.97 dB
     - 28.03 dB
     - 3.2 %
   * - ss
     - 80 C
     - 44.06 dB
     - 40.83 dB
     - 26.86 dB
     - 26.94 dB
     - 2.0 %
   * - ff
     - -25 C
     - 45.19 dB
     - 43.09 dB
     - 26.71 dB
     - 26.59 dB
     - 0.9 %
   * - ff
     - 27 C
     - 45.64 dB
     - 42.89 dB
     - 25.64 dB
     - 25.56 dB
     - 1.0 %
   * - ff
     - 80 C
     - 45.25 dB
     - 42.60 dB
     - 24.68 dB
     - 24.66 dB
     - 1.3 %

The last column is the largest of the residue and the floor of both tones, as a
share of its own signal. The guide "CI run time and budget" gives the CPU
seconds of the bench at each corner and temperature in its section "Rejection
pairs as run". The specification's row ``vref_psrr_10k`` takes the
first column and holds at least 40 dB with 4.06 dB to spare at ss and 80 C.
The stretch row ``vref_psrr_1m`` takes the third. Runs P1 and P2 gave the same
figures for the ring at 184 kHz, before it was tuned, from one pair of runs with
both tones at 10 mV: 44.09 to 45.68 dB at 10 kHz and 24.68 to 29.15 dB at 1 MHz
with the ring running, with a residue or floor of at most 2.6 % of the signal,
and the guide "Whole block layout results" gives each figure's move.

Why AC reads lower
------------------

The bench ``psrr_ac`` drives VDD with a unit AC source and reads the rejection
as -20 log10 of VREF's magnitude at 10 kHz and 1 MHz, as ``bandgap_psrr`` does
on the bandgap alone. AC linearises the block about its operating point. There
the ring stands at its metastable midpoint, with every ring node near 0.76 V
and every stage at its trip point, a state that never occurs in use. AC reads
2.1 to 3.3 dB less at 10 kHz than the ring running does in run S3. At 1 MHz the
two agree within 0.1 dB except at tt, where the ring's own kick lies near 1
MHz, and there the ring running reads 0.40 and 0.87 dB more at 27 and 80 C. The
capacitance between VDD and VREF sets the 1 MHz figure. The bandgap alone after
extraction, which holds no oscillator, reads 45.93 dB by AC at tt and 27 C,
0.64 dB above the whole block with the ring running. The loss under AC thus
comes with the standing ring.

Run A2, an AC point at 10 kHz of P2's deck at tt and 27 C by ngspice outside
signoff, shows each ring node following VDD by 0.73 V/V at that operating
point, while the block draws 4.8 uA, no more than it does with the ring
running. The guide "Whole block layout results" found the AC loss only where
the bandgap is extracted, and the bandgap alone after extraction does not show
it. No run here has separated the path by which the standing ring reaches VREF.

The AC figures stay as the project's own rows ``vref_psrr_ac_10k`` and
``vref_psrr_ac_1m`` in ``signoff/bandgap_vco.toml``, at the specification's
bounds of 40 and 20 dB, so that nothing that gated CI before stops gating.
``vref_psrr_ac_10k`` keeps 0.83 dB at ss and 80 C in run S3.

The method against AC
---------------------

The same three transients on the bandgap alone, the bench
``bandgap_rejection`` of ``signoff/block_parts.toml``, must agree with its AC
figure. ``make test`` runs both at tt and 27 C and holds them within 1 dB at
10 kHz.

.. list-table:: The bandgap alone at tt and 27 C, run P6
   :header-rows: 1
   :widths: 30 23 23 24

   * - Tone
     - Transient runs
     - AC
     - Difference
   * - 10 kHz
     - 45.894 dB
     - 45.934 dB
     - -0.040 dB
   * - 1 MHz
     - 26.834 dB
     - 26.816 dB
     - +0.018 dB

Run P3 gave -0.008 and +0.022 dB for the pair of runs that held both tones.

Why three runs
--------------

With the ring at 184 kHz, before the ring was tuned to 200 kHz, one pair of runs
held both tones. Run P4 ran the deck of P1's point at tt and 27 C three times,
with both tones, with 10 kHz alone and with 1 MHz alone.

.. list-table:: VREF's part at each tone, uV, run P4
   :header-rows: 1
   :widths: 28 24 24 24

   * - Variant
     - 10 kHz
     - 1 MHz
     - Floor at 30 kHz
   * - Both tones
     - 54.258
     - 451.444
     - 0.015
   * - 10 kHz alone
     - 54.083
     - 0.048
     - 0.164
   * - 1 MHz alone
     - 0.136
     - 451.343
     - 0.232

Each tone read within 0.33 % of itself alone there. At 200 kHz the ring's fifth
harmonic lies within a few kHz of 1 MHz, and it mixes with the 1 MHz tone to a
part at their difference, a few kHz, which follows the tone's phase. In run S2,
the block sign-off of the commit that tuned the ring, with one pair of runs, the
10 kHz row at tt and -25 C read a floor of 5.54 uV at 30 kHz, 10.3 % of its
signal, and was not measured. In run W2 the 1 MHz tone alone at 30 mV in that
point's deck gave 2.0 uV at 10 kHz and 14.8 uV at 30 kHz, while the 10 kHz tone
alone gave a floor of 0.10 uV. A part of that kind at 10 kHz would pass for the
supply's part, so the bench now reads 10 kHz from runs in which the 1 MHz tone
cancels.

The ring's own kick at 1 MHz does not follow the tone, so it shows as residue.
At tt and 80 C in run S2 it reached 78.7 uV against a signal of 406 uV with a
10 mV tone, 19 %, and the 1 MHz row was not measured. At 30 mV the same point
in run W2 gave a residue of 1.3 % of its signal, so the bench drives 1 MHz at
30 mV.

Mismatch samples that always solve
----------------------------------

Each run of ``mismatch`` or ``bandgap_mismatch`` solves the operating point of
one mismatch sample at 27 C. Left to find it alone, a sample's first Newton
attempt can drive a resistor body out of its model's range, and ngspice's error
then voids the run although source stepping goes on to solve it.
``benches/write_bandgap_benches.py`` therefore solves the whole block's nominal
operating point at tt and 27 C with no mismatch and writes the bandgap's ten
nets as a ``.nodeset`` line into ``benches/mismatch.sp`` and
``benches/bandgap_mismatch.sp``. The whole block's bench also takes the five
ring nodes and CLK. Each sample's operating point starts from there, and gmin
stepping stays as the fallback. A sample that gmin stepping leaves in the dead
state reads VREF near zero and fails the row. In run M1 all 1800 samples solved
at the first Newton attempt, with no error and no stepping. Sample 99 at tt on
the schematic, which before printed "out of range for ^" in a resistor body and
voided its run, solved as the others did.

The nodesets of the ring nodes and CLK were added after run M0, which set the
bandgap's nets alone. On the schematic nearly every sample of M0 needed gmin
stepping, though none printed an error. With the ring nodes set, every
sample solves at once, and the Schmitt trigger settles in the one of its two
stable states that CLK's nodeset picks. The operating point of a sample moves
with that state by up to 0.23 mV of VREF between M0 and M1, which at ss after
extraction moved the 300-sample spread from 0.00754 to 0.00752.

Spread over 300 samples
-----------------------

A sigma over n samples has a standard error of sigma / sqrt(2 (n - 1)), 4.1 %
of itself at 300 samples and 11.3 % at 40. The 40-sample figures are the rows
of run C1 after extraction, and on the schematic the figures of the guide
"Block results on the schematic". Samples 1 to 40 of each run M1 give the same
figures, since signoff seeds each sample by its number.

.. list-table:: VREF's sigma over its mean, run M1 and run C1
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Schematic, 40
     - Schematic, 300
     - Extracted, 40
     - Extracted, 300
   * - tt
     - 0.0079
     - 0.00774 ± 0.00032
     - 0.0060
     - 0.00730 ± 0.00030
   * - ss
     - 0.0082
     - 0.00801 ± 0.00033
     - 0.0062
     - 0.00752 ± 0.00031
   * - ff
     - 0.0076
     - 0.00745 ± 0.00030
     - 0.0058
     - 0.00704 ± 0.00029

Over 300 samples the extracted spread lies 5.5 to 6.1 % below the schematic's
at each corner, about one standard error of the difference of two such
figures. The fall of about 24 % that the 40 samples show is therefore mostly
the draw of those 40 samples, not a move of the layout.

Against the hand sum
~~~~~~~~~~~~~~~~~~~~

The guide "VREF spread from its parts" sums the spread from the measured
spreads of the matched parts, as a root sum of squares and then with the error
of M2 shared by two terms and the load at its bias in the block.

.. list-table:: Hand sums against 300 samples, % of VREF
   :header-rows: 1
   :widths: 40 20 20 20

   * -
     - tt
     - ss
     - ff
   * - Root sum of squares
     - 0.681
     - 0.677
     - 0.684
   * - Against the schematic, 300
     - -12.1 %
     - -15.5 %
     - -8.2 %
   * - Against the extracted block, 300
     - -6.8 %
     - -10.0 %
     - -2.9 %
   * - With M2 shared and the load at its bias
     - 0.801
     - 0.795
     - 0.806
   * - Against the schematic, 300
     - +3.4 %
     - -0.8 %
     - +8.2 %
   * - Against the extracted block, 300
     - +9.7 %
     - +5.7 %
     - +14.5 %

The plain root sum differs by more than 10 % from the schematic at tt and ss,
and falls 9.99 % short of the extracted block at ss. The fuller sum stays within
10 % of the schematic at every corner and exceeds the extracted block by 14.5 %
at ff. The hand sums are built for the schematic, whose figures they were
checked against, so the schematic columns are the ones that judge them.

What was not run
----------------

The 300-sample runs and the study runs are outside CI. The bandgap alone was
not run over 300 samples, so the fall of its 40-sample spread in the guide
"Bandgap layout results" stands as that guide gives it. The path by which the
metastable ring lowers the AC figure was reasoned and not run.
