.. ===========================================================================
.. crossings.rst    Runs beyond the sign-off corners and their results
.. ===========================================================================

Crossings and recorded sweeps
=============================

1. Crossings of the ranges
--------------------------

The shortest bench of each block was run once at four crossings of the
specification's ranges, with the two commands of ``make crossings``, on
commit 18262ea (the phase generator and detector as schematics, the core
extracted). The target then stopped after its first command, whose missed
row failed it, so core_tone was started by hand with the same command, and
the target now runs both before it fails. The
crossings are slow and cold (ss, 1.08 V, -40 C, passives wcs, which is the
slow_cold corner itself), fast and hot at low supply (ff, 1.08 V, 85 C,
passives bcs), and passives against transistors at both ends (ss, 1.08 V,
-40 C with bcs passives, and ff, 1.32 V, 85 C with wcs passives). The
configurations are benches/crossings/piestack.toml and
benches/crossings/piestack_core.toml. range and offset ran two mismatch
samples at each crossing, divider_start ran nominal and the same two
samples, and core_tone ran nominal, all at fLO 1.5 GHz. The first run of
these crossings, on commit 8bde400, gave the same picture before the
lighter tap inverter (doc/failures.rst 2.23) and the two-cycle wait (3.11).
The offset bench and the search have changed since commit 18262ea (3.10,
3.12), and offset has not been run at the crossings on the new bench.

The table gives what each run gave.

.. list-table::
   :header-rows: 1

   * - Crossing
     - core_tone gain (dB)
     - range margin (points)
     - offset (mV)
     - divider_start latch states
     - divider_start level starts
   * - ss, 1.08 V, -40 C, wcs
     - 4.77
     - 4.90, 2.96
     - -3.24, 1.62
     - 4 of 4
     - 1 of 4
   * - ff, 1.08 V, 85 C, bcs
     - 3.72
     - 2.66, 1.91
     - 4.86, 8.10
     - 4 of 4
     - 2 of 4 (4 in one sample)
   * - ss, 1.08 V, -40 C, bcs
     - 4.77
     - 4.62, 2.64
     - 0.00, 3.24
     - 4 of 4
     - 1 of 4
   * - ff, 1.32 V, 85 C, wcs
     - 3.38
     - 1.82, 1.48
     - 3.96, 7.92
     - 4 of 4
     - 4 of 4

Every block keeps working at every crossing. The core's gain is lowest with
fast transistors and slow passives (3.38 dB), the same figure as at
fast_hot, and stays above the 3.0 dB limit. The trim range at 1.5 GHz keeps
a margin in these samples. The divider leaves its four latch states in order
everywhere, and the open fault of level starts (doc/failures.rst 5.1) shows
at every crossing but fast transistors with slow passives. Two offset
samples give no sigma. With fast transistors both samples read 4 to 8 mV,
inside the spread of the 30 samples at fast_hot (-2.0 to 9.9 mV), whose
mean is +4.4 mV against -0.5 mV at tt and +2.4 mV at slow_cold (sign-off
run of commit 1bd877a). The row reads the sigma alone, so this shift of
the trip with the corner, about a third of a point at 1.32 V, shows only
in the trim accuracy.

2. Trim characteristic at the ends of the corners
-------------------------------------------------

The trim of the phase generator was swept over every code at slow_cold and
fast_hot, and its range was run at fast_hot, once each, outside CI. These
runs used the phase generator as committed in dd36466 with the schematic
core, every code held on all four phases, no mismatch and fLO 1.5 GHz
(``signoff sim signoff/piestack.toml sweep`` and ``range``). Widths are the
50% widths at the switch gates.

The table gives the widths at slow_cold, where the step is largest.

.. list-table::
   :header-rows: 1

   * - Code
     - lo0 (%)
     - lo1 (%)
     - lo2 (%)
     - lo3 (%)
   * - 0
     - 28.90
     - 28.40
     - 28.78
     - 28.76
   * - 4
     - 26.77
     - 26.17
     - 26.61
     - 26.57
   * - 8
     - 24.64
     - 23.97
     - 24.48
     - 24.45
   * - 12
     - 22.59
     - 21.72
     - 22.42
     - 22.36
   * - 15
     - 21.04
     - 19.81
     - 20.85
     - 20.66

Every step at slow_cold lies between 0.50 and 0.68 point (mean 0.54), and
the largest steps come at codes 13 to 15 on lo1, where the LO driver of the
core starts to narrow a short ph pulse further (doc/failures.rst 2.14). At
fast_hot the steps lie between 0.23 and 0.29 point (mean 0.25), so the
slow-to-fast ratio of the mean step is 2.2 and the trim step row holds with
0.29 point against its 1 point limit.

The next table gives the range at fast_hot, where 15 steps are shortest.

.. list-table::
   :header-rows: 1

   * - fLO
     - Code 0 (%)
     - Code 15 (%)
     - Margin below 25% (points)
   * - 1.5 GHz
     - 27.78 to 27.88
     - 23.99 to 24.11
     - 0.89
   * - 0.5 GHz
     - 25.94 to 25.99
     - 24.68 to 24.73
     - 0.27

At 0.5 GHz and fast_hot the nominal margin is 0.27 point, which the
mismatch spread uses up: in samples 1 to 5 of the range bench's mismatch
set at that point (the rest were not run) one phase of sample 4 stayed at
25.03% at code 15. The same row at slow_cold and 0.5 GHz misses by 0.13
point (doc/failures.rst 2.17).

3. Trim set at 0.5 GHz
----------------------

``make trim-0g5`` runs the trim bench at slow_cold over the same ten
mismatch samples as the sign-off row, with the search at 1.5 GHz and the LO
retuned to 0.5 GHz before the widths are read. It was run once on commit
18262ea, and the 1.5 GHz column comes from the clean-clone sign-off run of
commit 1bd877a, whose phase generator, logic and trim bench are the same.
An earlier run on commit 8bde400 gave the same picture. The search has
changed since (doc/failures.rst 3.12), and the set has not been run again
on it.

Every sample found the same codes as in the 1.5 GHz set. The table gives
the range over the ten samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.5 GHz
     - 1.5 GHz (sign-off row)
   * - Widths after trim (%)
     - 25.24 to 25.80
     - see trim_accuracy
   * - Width error after trim, worst phase (points)
     - 0.51 to 0.80
     - 0.20 to 1.20
   * - Clearance at the switch threshold (points)
     - -0.72 to -1.60
     - -1.34 to -3.34
   * - Untrimmed error, worst phase (points)
     - 2.74 to 5.74
     - 2.74 to 5.74

The codes found at 1.5 GHz hold at 0.5 GHz within 0.8 point in every
sample, inside the 2 point limit. The phases still overlap at the switch
threshold, as at 1.5 GHz (doc/failures.rst 2.19 and 2.20). The target
ends with an error, because the clearance row is missed at 0.5 GHz as
well.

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
