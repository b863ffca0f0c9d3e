.. ===========================================================================
.. crossings.rst    Runs beyond the sign-off corners and their results
.. ===========================================================================

Crossings and recorded sweeps
=============================

1. Crossings of the ranges
--------------------------

The shortest bench of each block was run once at four crossings of the
specification's ranges, with the two commands of ``make crossings``, on
commit 9175031 (the phase generator and detector as schematics, the core
extracted with the LO driver of doc/failures.rst 1.9). The crossings are
slow and cold (ss, 1.08 V, -40 C, passives wcs, which is the slow_cold
corner itself), fast and hot at low supply (ff, 1.08 V, 85 C, passives
bcs), and passives against transistors at both ends (ss, 1.08 V, -40 C
with bcs passives, and ff, 1.32 V, 85 C with wcs passives). The
configurations are benches/crossings/piestack.toml and
benches/crossings/piestack_core.toml. range and offset ran two mismatch
samples at each crossing, divider_start ran nominal and the same two
samples, and core_tone ran nominal, all at fLO 1.5 GHz. The target ends
with an error, because divider_level_start is missed at three crossings.

The table gives what each run gave. The supply ramp column gives the
nominal run first and then the two samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - core_tone gain (dB)
     - range margin (points)
     - offset (mV)
     - Level starts
     - Clock ramp start
     - Supply ramp start
   * - ss, 1.08 V, -40 C, wcs
     - 4.32
     - 4.20, 3.68
     - -2.16, 2.16
     - 1 of 4
     - 1, 1, 1
     - 0, 1, 0
   * - ff, 1.08 V, 85 C, bcs
     - 3.60
     - 2.76, 2.36
     - 4.32, 8.64
     - 2 of 4 (4 in one sample)
     - 1, 1, 1
     - 1, 1, 1
   * - ss, 1.08 V, -40 C, bcs
     - 4.32
     - 3.96, 3.10
     - 0.00, 2.16
     - 1 of 4
     - 1, 1, 1
     - 0, 1, 0
   * - ff, 1.32 V, 85 C, wcs
     - 3.28
     - 2.08, 2.02
     - 2.64, 7.92
     - 4 of 4
     - 1, 1, 1
     - 1, 1, 1

Every block keeps working at every crossing, and the divider leaves its
four latch states in order everywhere. The core's gain is lowest with fast
transistors and slow passives (3.28 dB), the same figure as at fast_hot,
and stays above the 3.0 dB limit. The trim range at 1.5 GHz keeps at least
2.0 points of margin in these samples. A start with the clock ramping from
a rail after the supply, which the datasheet's trim procedure asks for,
gives ordered phases at every crossing, while a supply ramp with the clock
running does not with slow transistors in two of three runs, and level
starts fail there as well (doc/failures.rst 5.1, 5.3). Two offset samples
give no sigma. With fast transistors both samples read 2.6 to 8.6 mV,
inside the spread of the 30 samples at fast_hot, whose mean is +4.4 mV
against -0.5 mV at tt (sign-off run of commit 1bd877a). The row reads the
sigma alone, so this shift of the trip with the corner shows only in the
trim accuracy.

2. Trim characteristic at the ends of the corners
-------------------------------------------------

The trim was swept over every code at slow_cold outside CI, on commit
9175031 with the extracted core, every code held on all four phases, no
mismatch and fLO 1.5 GHz (``signoff sim signoff/piestack.toml sweep``, run
lead_sweep_sc), and its range was run at fast_hot without mismatch at both
fLO (``range``, run lead_range_fh). Widths are the 50% widths at the switch
gates.

The table gives the widths at slow_cold, where the step is largest.

.. list-table::
   :header-rows: 1

   * - Code
     - lo0 (%)
     - lo1 (%)
     - lo2 (%)
     - lo3 (%)
   * - 0
     - 31.13
     - 30.80
     - 31.05
     - 31.10
   * - 4
     - 28.44
     - 28.05
     - 28.36
     - 28.36
   * - 8
     - 25.93
     - 25.45
     - 25.81
     - 25.80
   * - 12
     - 23.35
     - 22.78
     - 23.25
     - 23.20
   * - 15
     - 21.22
     - 20.49
     - 21.09
     - 21.04

Every step at slow_cold lies between 0.62 and 0.82 point (mean 0.67), and
the largest step comes at code 15 on lo1, where the LO driver of the core
starts to narrow the shortest ph pulse further. The largest step is 1.22
times the mean. The fast_hot sweep of the sign-off run is in the
datasheet's curves.

The next table gives the range at fast_hot, where 15 steps are shortest.

.. list-table::
   :header-rows: 1

   * - fLO
     - Code 0 (%)
     - Code 15 (%)
     - Margin (points)
   * - 1.5 GHz
     - 28.09 to 28.22
     - 23.20 to 23.30
     - 1.70
   * - 0.5 GHz
     - 26.04 to 26.09
     - 24.42 to 24.47
     - 0.53

3. Trim set at 0.5 GHz
----------------------

``make trim-0g5`` runs the trim bench at slow_cold over the same ten
mismatch samples as the sign-off row, with the search at 1.5 GHz and the LO
retuned to 0.5 GHz before the widths are read. It was run once on commit
9175031 (folder build/trim-0g5), and the 1.5 GHz column comes from the same
bench at 1.5 GHz on the same commit (run lead_trim_sc).

Every sample raised done and none raised cal_error. The table gives the
range over the ten samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.5 GHz
     - 1.5 GHz
   * - Widths after trim (%)
     - 25.10 to 25.85
     - 24.04 to 26.28
   * - Width error after trim, worst phase (points)
     - 0.52 to 0.85
     - 0.25 to 1.28
   * - Clearance at the switch threshold (points)
     - -0.59 to -1.54
     - -1.46 to -3.72
   * - Fall-spacing error, rms (points)
     - 0.14 to 0.70
     - 0.66 to 2.35
   * - Gain after trim (dB)
     - 4.47 to 4.98
     - 3.44 to 5.26
   * - Untrimmed widths (%)
     - 28.23 to 32.89
     - 28.23 to 32.88

The codes found at 1.5 GHz hold at 0.5 GHz within 0.85 point in every
sample, inside the 2 point limit, and every width comes out above 25%. The
phases still overlap at the switch threshold, by less than at 1.5 GHz
because the same skew in time is a third as many points (doc/failures.rst
2.19 and 2.20). The target ends with an error, because the clearance row
is missed at 0.5 GHz as well.

4. Two-tone record at tt
------------------------

``make two-tone`` runs the two_tone bench (``python3 -m piestack.agreement
--two-tone``) once at tt and fLO 1.5 GHz. It makes the switch, capacitor
and phase generator block runs of the model, lets the model's search pick
the codes (11, 10, 11 and 10), and prints the model's IIP3 (model_iip3_dbm)
for two tones of -20 dBm available each, the level of the model's iip3
row. The whole circuit is then run on those codes held, as in the
agreement bench (doc/model.rst section 10), with both tones from the start,
for 561 ns. The complex amplitudes of I + jQ at the tones, their third-
and fifth-order products and their images are fitted with an offset over
the 500 ns after 60 ns of settling. The image that I/Q imbalance leaves at
the mirror of the second tone is taken off every product, and each IIP3
is the input intercept of one product against its nearer tone.
transistor_iip3_dbm is the lower of the two.

Two records were made, on the working tree after commit fe3dca8, where the
record was a mode of the agreement bench chosen with ``--at two_tone=1``.
The first had its tones at fLO + 1 and + 3 MHz, whose lower product at
fLO - 1 MHz falls on the image of the first tone, 37.5 dB below the tones.
The second moved the tones to fLO + 3 and + 5 MHz, where no product meets
an image. The figures that the runs printed came from a fit with a drift
term, which was wrong (doc/failures.rst 4.12). The table gives both
records as read again from their saved tables by the fit of commit
cf8b19a. ``make two-tone`` was then run once on commit cf8b19a, and gave
the second record's figures again to the last digit (transistor_iip3_dbm
8.30 dBm), with 1,195 CPU-seconds for the tone run, 1,266 for the command
and 1,268 s of wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tones at fLO + 1 and + 3 MHz
     - Tones at fLO + 3 and + 5 MHz
   * - model_iip3_dbm (dBm)
     - 26.3
     - 26.3
   * - IIP3 of the lower product, transistors (dBm)
     - 12.0
     - 13.7
   * - IIP3 of the upper product, transistors (dBm)
     - 9.4
     - 8.3
   * - Lower third-order product below its tone (dB)
     - 64.0
     - 67.5
   * - Upper third-order product below its tone (dB)
     - 58.8
     - 56.6
   * - Upper fifth-order product below the second tone (dB)
     - 71.2
     - 75.7
   * - Image of the tones (dB below)
     - 37.5
     - 37.6
   * - Gain of the tones, per path (dB)
     - 4.46
     - 4.32
   * - CPU-seconds of the tone run, of the command
     - 1,356, 1,436
     - 1,216, 1,299
   * - Wall time of the command (s)
     - 1,468
     - 1,308

The transistors' in-band IIP3 is 8.3 to 9.4 dBm at this level, 17 to 18 dB
below the model's figure, and the products fall by 12 to 19 dB from the
third to the fifth order, so they stand well above the numerical floor.
The reference article measured an in-band IIP3 of about 1 dBm on silicon
of the same topology ("Analysis and Design of a Low-Loss 1-10 GHz
Capacitive Stacking N-Path Filter/Mixer", Section IV, Fig. 14). The
model's record does not yet hold the mechanism that sets the transistors'
figure (doc/failures.rst 6.7).
