.. ===========================================================================
.. model.rst    Behavioural model of the kernel and the trim search
.. ===========================================================================

Model
=====

1. Kernel
---------

The four-path kernel is modelled as a linear periodically switched RC
network of nine nodes: the rf node, the four bottom plates n0 to n3 and the
four baseband nodes bb0 to bb3. The 50 ohm source, C_R, C_B with the bench
load and wire, the rf-node and bottom-plate parasitics and the eight
switches are stamped in a capacitance and a conductance matrix. Over one LO
period the network is constant in pieces. Each LO edge is cut into six
slices, and in each slice a switch has the conductance that the block run
gives at the gate voltage of a trapezoid with the measured 10 to 90% edges.
The conductance of a transfer switch also follows its channel level, for
the two-tone records of section 5.

The response to a tone at f is solved in the periodic steady state from the
matrix exponential of each piece, and the baseband phasor of every node at
f - k fLO is its exact average over the period. Gain is the mean I/Q
envelope of the four baseband phasors against the EMF amplitude, as the
benches measure it (piestack/measure.py). The envelope time constant is set
by the slowest multiplier of the period's transition matrix, and bandwidth
is 1/(2 pi tau) of it, beside the -3 dB offset of the steady-state gain. The
2fLO response is the even mode of a tone at 2fLO plus an offset, read at 1,
10 and 40 MHz.

The model agrees with the design equations of "Analysis and Design of a
Low-Loss 1-10 GHz Capacitive Stacking N-Path Filter/Mixer" (Section III-B)
in their range of validity. The known-answer cases are in tests/test_model.py
and are listed below.

.. list-table::
   :header-rows: 1

   * - Case (C_R 2 pF, C_B 20 pF, fLO 2 GHz, ideal switches)
     - Reference
     - Model
   * - Gain of the fundamental, equation 19
     - 5.11 dB
     - 5.07 dB
   * - Bandwidth, equation 20
     - 9.95 MHz
     - 9.31 MHz
   * - Even response at 100 MHz offset, equation 22
     - 35.1 dB below
     - 36.4 dB below
   * - Gain change from 25% to 23% windows, sin(pi D)/(pi D)
     - +0.14 dB
     - +0.13 dB

Note that equation 22 holds far from 2fLO. Near 2fLO the even mode of this
kernel is small and grows with the offset, by about 15 dB from 1 to 10 MHz
in the case above.

2. Parameters from block runs
-----------------------------

The command ``python3 -m piestack.model`` runs its block simulations in
$SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so they see the corner
and the extracted core of the run. Nothing is kept between runs. The
parameters are printed under their own names.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it runs
     - Parameters
   * - switch
     - one grounding switch of the core, with its netlist sizes: gate sweep,
       channel-level sweep, drain I-V, .noise at VDD on the gate, gate
       capacitance
     - r_on_ohm, switch_vth_v, switch_gamma, c_gate_ff
   * - capacitors
     - C_R and C_B alone, then the core with the baseband, wires and bench
       load, all switches off and all on, and .noise of lo0 while it is high
     - c_r_pf, c_b_pf, c_rf_ff, c_bottom_ff, lo_noise_nv
   * - phasegen
     - phase generator into the core at fLO 1.5 GHz, codes 0, 1, 2, 4 and 8
       in turn in one transient
     - untrimmed_pct, lsb_step_pts, step_mean_pts, lo_rise_ps, lo_fall_ps
   * - phasegen_flo
     - the same at the fLO of the run, left out at 1.5 GHz
     - the shift of every code's width from 1.5 GHz to that fLO
   * - phasegen_seed1 to 10
     - the same at codes 0 and 8 under the kit's mismatch sections, seeds 1
       to 10
     - untrimmed_sigma_ps, weight_sigma, fall_sigma_pts,
       fall_spacing_sigma_pts
   * - offset_seed1 to 8
     - preamplifier and StrongARM, differential input ramped over 30
       decisions at 500 MHz about VDD/4, under the mismatch sections with
       seeds 1 to 8
     - offset_sigma_mv, offset_mean_mv
   * - detector_paths
     - eight copies of the whole detector under the mismatch sections, each
       fed 25% LO pulses at 1.5 GHz with the comparator idle
     - slicer_sigma_mv, reference_mean_mv, reference_sigma_mv
   * - detector
     - .noise of the preamplifier referred to its input, 0.1 MHz to 1 GHz,
       and the step response of one averager
     - comparator_noise_uv, averager_tau_ns

The trip of each seed is the input at which the decision at the end of the
evaluation changes sign, interpolated between the two decisions around it,
because near the trip the comparator is still resolving at slow_cold.

The rf-node capacitance is the all-on reading less four C_R, and the
bottom-plate capacitance follows from the all-off reading, in which each
C_R is in series with its bottom plate. The falling edges of the four
phases keep the positions measured at code 0, because the trim delays the
rising edge alone. The width of a code is the untrimmed width less the
weights of its set bits. At another fLO each code takes its width at 1.5
GHz plus the shift that the phasegen_flo run measures for that code, and
mismatch is carried as a fixed time.

3. Search and mismatch
----------------------

The search always runs at fLO 1.5 GHz on a 500 MHz clk_cal. Its length in
cycles is read from the wait counts of rtl/piestack_cal.sv, which give 41
edges from the first edge after reset release to done, so cal_time_us is
(41 + 1) / 500 MHz for every fLO. The codes are those that the expected
codes of the search (piestack.search) give for the width table of the
corner. averager_error_pts is the largest error that the averager leaves
when a phase is compared after a trial bit.

gain_mismatch_db is the lowest gain and width_error_pts the largest width
error over 1,000 draws with a fixed seed. The draws are set out in section
7. The search is run on each draw, each phase with its own detector offset,
and the gain and widths are taken at the codes it finds.

4. Noise
--------

ngspice has no periodic noise analysis and its devices are silent in
transient, so nf_db is an estimate from .noise. The on-state channel noise
of a switch is applied as white current noise in proportion to the switch's
conductance over the period. The on-state noise of each LO driver output
couples into the channel through half the gate capacitance of each of its
two switches while they are on. Every source reaches the I output through
LO harmonics -9 to 9 and at baseband, and the figure is double-sideband: the
source noise through orders +1 and -1 is the signal's, and all other folded
noise is added noise. The kT/C noise of C_B is printed as ktc_noise_uv.

5. Linearity
------------

In band the baseband moves slowly against the LO, so the two-tone record is
quasi-static. At each point of a record of two equal tones the output
solves y = G(y) e, where G is the kernel's gain with its transfer switches
at the channel level y. iip3_dbm is the intercept of the tones and the
third-order products of one record at -20 dBm available, referred to the
available power of the source. Every off switch conducts as the switch
block run's off-state sweep gives at the level of the point (section 9).

6. Results
----------

The figures below are from the model bench in the clean-clone sign-off run
of commit 61678f3, one corner and fLO a run, with the phase generator and
detector as schematics and the core extracted. The search of
piestack.search picks the codes from the widths of the block runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.5 GHz
     - slow_cold, 1.5 GHz
     - fast_hot, 1.5 GHz
     - tt, 1.0 GHz
     - slow_cold, 1.0 GHz
     - fast_hot, 1.0 GHz
   * - gain_db (dB)
     - 4.62
     - 4.86
     - 4.38
     - 4.78
     - 4.93
     - 4.62
   * - gain_mismatch_db, lowest of 1,000 draws (dB)
     - 4.42
     - 4.76
     - 3.95
     - 4.65
     - 4.87
     - 4.33
   * - bw_mhz, envelope time constant (MHz)
     - 20.3
     - 17.0
     - 23.2
     - 19.7
     - 16.9
     - 21.8
   * - bw_3db_mhz (MHz)
     - 19.8
     - 16.7
     - 22.7
     - 19.4
     - 16.8
     - 21.9
   * - h2_rejection_10mhz_db (dB)
     - 33.1
     - 32.8
     - 32.9
     - 31.2
     - 30.9
     - 31.2
   * - cal_time_us (us)
     - 0.084
     - 0.084
     - 0.084
     - 0.084
     - 0.084
     - 0.084
   * - nf_db, estimate from .noise (dB)
     - 2.04
     - 2.26
     - 2.12
     - 2.00
     - 2.17
     - 2.08
   * - iip3_dbm, without the off switches (dBm)
     - 21.1
     - 23.1
     - 20.0
     - 24.3
     - 39.8
     - 22.0
   * - codes found, phases 0 to 3
     - 11, 10, 11, 10
     - 7, 6, 7, 7
     - 10, 10, 10, 10
     - 11, 10, 11, 10
     - 7, 6, 7, 7
     - 10, 10, 10, 10
   * - offset_sigma_mv, 8 seeds (mV)
     - 2.19
     - 2.25
     - 2.38
     - 2.19
     - 2.25
     - 2.38
   * - Wall time of the command, one core (s)
     - 242
     - 233
     - 254
     - 248
     - 233
     - 248

The phase generator runs take about two thirds of the time and the fits
and 1,000 draws about 28 CPU-seconds. The IIP3 figures of this table
were made before the record took the conduction of the off switches
(section 9). Why it read 39.8 dBm at slow_cold and 1.0 GHz, against 23.1
at 1.5 GHz, has not been looked into.

7. Mismatch draws
-----------------

Each of the 1,000 draws takes every spread that a block run measures at the
corner, with a fixed seed. The table below gives what is drawn and where
its spread comes from.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Drawn as
     - Block run
   * - Untrimmed width of each phase
     - nominal width plus a normal offset of untrimmed_sigma_ps
     - phasegen_seed1 to 10, code 0
   * - Bit weights of each phase
     - nominal weight times one plus a normal factor of weight_sigma
     - phasegen_seed1 to 10, codes 0 and 8
   * - Falling edge of each phase
     - nominal code 0 position plus a normal offset of fall_sigma_pts, less
       the mean of the four offsets
     - phasegen_seed1 to 10, code 8
   * - Comparator trip, one for the four phases
     - normal with offset_mean_mv and offset_sigma_mv
     - offset_seed1 to 8
   * - Reference error, one for the four phases
     - normal with reference_mean_mv and reference_sigma_mv
     - detector_paths
   * - Slicer and averager error of each phase
     - normal about that phase's own mean, with slicer_sigma_mv
     - detector_paths

The detector of a phase decides wider when its pulse average less the
reference exceeds the comparator's trip. Its offset is therefore the trip
plus the reference error less the slicer error, with the sign of the
offset bench, where a positive offset trips at a wider pulse. The search
(piestack.search) takes it in points at VDD/100 a point with the sign
reversed, because a detector that trips wide reads every pulse narrow and
leaves it wide. detector_offset0_mean_mv to detector_offset3_mean_mv and
detector_offset_sigma_mv are the fitted offsets, and drawn_offset0_mean_mv
to drawn_offset3_sigma_mv what the draws gave.

The fall offsets of a seed are its falling 50% crossings at code 8 less
the nominal ones at code 8, less their mean over the four phases. Removing
the mean leaves three degrees of freedom in four offsets, so fall_sigma_pts
is the root of the sum of their squares over three times the number of
seeds. fall_spacing_sigma_pts is the rms error of the spacing from each
fall to the next over the ten seeds, as block_skew prints it, and
drawn_fall_spacing_rms_pts is the same over the draws. Note that at code 8
the widths are not yet trimmed, and a narrow pulse ends early (failures
2.23), so the spread of the widths adds to the fall spread and the draws
err wide. Widths and falls are drawn independently.

In detector_paths every copy of the detector is its own mismatch sample,
because the kit draws the mismatch of each device instance when the deck
is read. The copies take 25% pulses with the 37.5 ps edges of the offset
bench through 50 ohm, with strobe low. Their averagers start at VDD/4, and
the mean of each slicer output over two LO periods from 1.5 ns is the
value its averager settles to, because the comparator draws no current
from it. The reference is averaged over the same window at the output of
its mux dummy, and the operating point sets the divider. The kickback of
the comparator and the lag of the averagers, which the offset bench also
holds, are left out. Note that the reference carries a ripple of about
0.6 mV peak to peak at the LO rate, which reaches it from the selected
average through the preamplifier, and drifts by about 0.4 mV within the
window, so reference_mean_mv is known to about 0.4 mV.

At 1.0 GHz, where only noise_figure is read, the command leaves out the
seeded runs and the draws and says so in its output. widest_codes() in
piestack/model.py gives, for each phase, the code of the nominal table
whose width is at or just above the widest width that any draw leaves,
which is the widest pulse the draws allow. lowest_codes() gives the lowest
code that any draw leaves, which on the nominal circuit would be wider than
any drawn part (doc/failures.rst 6.8).

8. Mismatch results
-------------------

The figures below come from ``signoff sim`` of the model at 1.5 GHz, one
corner a run, with the phase generator and detector as schematics and the
core extracted. The slow_cold run was made on commit a941155 and the tt
and fast_hot runs on commit b0cd930, whose model code is the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - untrimmed_sigma_ps, 10 seeds (ps)
     - 4.17
     - 8.11
     - 3.27
   * - weight_sigma, 10 seeds
     - 0.029
     - 0.069
     - 0.019
   * - Code 0 widths of the 10 seeds (%)
     - 26.70 to 29.69
     - 24.82 to 30.72
     - 26.46 to 28.33
   * - fall_spacing_sigma_pts, 10 seeds (points)
     - 0.91
     - 1.89
     - 0.65
   * - drawn_fall_spacing_rms_pts (points)
     - 0.85
     - 1.90
     - 0.62
   * - offset_sigma_mv, comparator alone (mV)
     - 2.19
     - 2.25
     - 2.38
   * - slicer_sigma_mv, 32 paths (mV)
     - 2.22
     - 2.84
     - 2.01
   * - reference_sigma_mv, 8 copies (mV)
     - 0.29
     - 0.26
     - 0.32
   * - detector_offset_sigma_mv (mV)
     - 3.13
     - 3.63
     - 3.13
   * - detector_offset0_mean_mv to 3 (mV)
     - -1.37, -0.35, -0.18, -0.16
     - 1.79, 4.37, 3.67, 3.97
     - 3.56, 4.01, 4.42, 4.32
   * - Offset bench, phase 0, 30 samples: sigma and mean (mV)
     - 3.05, -0.5
     - 2.94, +2.4
     - 2.53, +4.4
   * - gain_mismatch_db, worst of 1,000 draws (dB)
     - 4.11
     - 4.06
     - 3.65
   * - width_error_pts, worst of 1,000 draws (points)
     - 1.13
     - 1.52
     - 1.22
   * - Widths after the search over the draws (%)
     - 23.87 to 25.96
     - 23.48 to 26.45
     - 24.36 to 26.22
   * - CPU-seconds of the command, loaded machine
     - 231
     - 200
     - 225

The offset bench sigmas are those of the comparator_offset row (3.05 mV
at tt in the sign-off run of commit 61678f3), and the means those of the
sign-off run of commit 1bd877a (crossings.rst section 1). The offset bench
was not run again for this comparison. The CPU-seconds add the block runs and the command's own time
(cpu_model_s), on a machine shared with other simulations. The seeded
phase generator runs take 118 to 136 of them.

At 0.5 GHz the model was run once at slow_cold, on the same code as the
slow_cold run above. Its nominal widths are 25.51, 25.52, 25.47 and 25.41%
at codes 7, 6, 7 and 7, and the widths over the 1,000 draws span 24.88 to
26.01%, against 25.24 to 25.80% in the ten samples of the transistors'
retune set after a search at 1.5 GHz. The nominal widths lie within that
set, and the draws reach 0.36 point below it and 0.21 point above, as a
thousand draws spread wider than ten samples. That run took 233
CPU-seconds, 61 of them in the phase generator run at 0.5 GHz.

At tt and 1.0 GHz the command left out the seeded runs and the draws, as
section 7 gives, and took 53 CPU-seconds, 27 of them in the phase generator
run at 1.0 GHz. Its nominal widths came out 24.95 to 24.97% and gain_db
4.78 dB (commit a941155).

The fault detector_divider_ratio (tests/faults/detector_divider_ratio.patch)
halves the length of the top unit of the VDD/4 divider. Applied to a copy
of commit fbf414b, whose guard before a code window was one period (failures
6.5), and run at tt and 1.5 GHz, the model read a reference
error of +43.0 mV and detector offsets of +41.1 to +42.3 mV, and the draws
gave width_error_pts 4.21 points and gain_mismatch_db 1.67 dB, so both rows
fail. That run took 167 CPU-seconds.

9. Off switches in the two-tone record
--------------------------------------

An off switch has its gate at ground, and once one of its ends swings below
about -Vth that end acts as the source and the switch conducts. In band the
bottom plate of a path sits at its baseband level while its transfer switch
is on, so the level y of the record reaches both off switches of the path.
The switch block run therefore sweeps the drain of one grounding switch
from -0.6 to 0.3 V with its gate and source at ground (switch_off.dat), and
the record gives every off switch of the kernel the secant conductance
I(y)/y of that sweep at the level of the point. At tt the sweep gives
0.9 uS at -0.2 V and 16 uS at -0.3 V.

I and Q are halved differences of opposite paths, whose levels are
opposite, so the record that iip3_dbm reads is the mean of one record at
the levels and one at the mirrored levels. Even-order products cancel in
it, as they do in the I/Q output of the circuit. iip3_dbm is the model's
estimate and is no longer a bound. At tt it reads 26.3 dBm, against 8.3
to 9.4 dBm in two transistor records at the same level (doc/crossings.rst
section 4), so the record still leaves out what sets the transistors'
figure (doc/failures.rst 6.7). At fast_hot, where the off switches conduct
from a smaller swing, the model bench reads 7.7 dBm against 20.0 dBm
without them, and the whole model run took 111 CPU-seconds (``signoff sim
signoff/piestack.toml model --corner fast_hot --at flo=1.5e9`` on commit
0e7ade0).

10. Agreement with the transistors
----------------------------------

The agreement bench (``python3 -m piestack.agreement``, row
model_agreement) compares the model's gain with a whole-circuit transistor
run at fLO 1.5 GHz. At each corner it makes the switch, capacitor and phase
generator block runs of section 2, lets the model's search pick the four
codes, and prints the model's gain on them. The whole circuit is then run
once on those codes, held through 2 kohm as the logic's buffers would hold
them, with the detector idle (cmp_en low) and the clocks, source and loads
of the mixer bench (benches/include/calibrated.spice and
agreement_tone.spice). A tone at fLO + 1 MHz of 20 mV EMF runs from the
start. The transistor gain is the signal sideband of the I/Q pair, fitted
from 60 to 75 ns at the known 1 MHz offset (measure.sideband_gain_db), which
is the envelope averaged over the whole cycle as the model gives it, and
gain_error_db is the absolute difference of the two gains.

The operating point leaves some baseband nodes near 0.2 V (doc/failures.rst
4.11), so the run starts them at ground. The envelope then rises with the
kernel's slowest time constant, about 8 ns at tt, and after 60 ns less
than 0.01 dB of the rise is left.

At fast_hot every block run of section 2 is made, and the search is run on
each of the model's 1,000 mismatch draws. The widest width that any draw
leaves on a phase is carried to the nominal code at or just above it, and a
second transistor run on those widest codes prints widest_gain_db (own
row agreement_widest_gain, at least 3.0 dB), widest_bw_mhz from the envelope rise after the tone starts, and
widest_clearance_pts, the gap between neighbouring phases at the switch
threshold of the mixer bench (a diode-connected 1 um by 0.13 um nmos on
770 nA).

The table gives the figures of one run at each corner, made with
``signoff sim signoff/piestack.toml agreement --corner CORNER --at
flo=1.5e9`` on commit fe3dca8 with the phase generator and detector as
schematics and the core extracted, one thread a run, while up to eight
other runs shared the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - codes found, phases 0 to 3
     - 11, 10, 11, 10
     - 7, 6, 7, 7
     - 10, 10, 10, 10
   * - model_gain_db (dB)
     - 4.62
     - 4.86
     - 4.38
   * - transistor_gain_db (dB)
     - 4.60
     - 5.09
     - 4.25
   * - gain_error_db (dB)
     - 0.02
     - 0.23
     - 0.13
   * - transistor_bw_mhz, envelope rise (MHz)
     - 20.0
     - 17.3
     - 24.1
   * - clearance_pts at the switch threshold (points)
     - -1.51
     - -0.80
     - -1.99
   * - Widths at VDD/2, transistors (%)
     - 24.89 to 25.00
     - 24.89 to 25.01
     - 24.88 to 24.99
   * - Widths at VDD/2, model (%)
     - 24.85 to 24.93
     - 24.77 to 24.95
     - 24.78 to 24.87
   * - CPU-seconds of the command, block runs and tone runs
     - 270
     - 259
     - 514

At fast_hot, with the draws of an untrimmed width, bit weights and one
comparator offset that the model had before section 7, the lowest codes
were 6, 7, 6 and 7. On them the model gave 3.82 dB and the transistors
3.70 dB (widest_gain_db), with widths of 25.70 to 25.87% at VDD/2, an
envelope bandwidth of 25.2 MHz and a clearance of -2.71 points at a switch
threshold of 0.31 V. The two tone runs took 193 and 204 CPU-seconds of the
514, each 76 ns long. The figures on the draws of section 7 follow in
doc/failures.rst 6.8.

The table above was made while the bench still read the mean envelope over
its window, which at slow_cold sat 0.23 dB above the mean over the cycle
(doc/failures.rst 4.14). With the signal sideband, the clean-clone sign-off
run of commit da8fc0e gives the figures below on the same codes. Its widest
codes at fast_hot are 5, 5, 4 and 5, where the transistors give 3.32 dB
(widest_gain_db), an envelope bandwidth of 27.6 MHz and a clearance of
-3.21 points.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - model_gain_db (dB)
     - 4.62
     - 4.85
     - 4.38
   * - transistor_gain_db, signal sideband (dB)
     - 4.54
     - 4.86
     - 4.27
   * - transistor_image_db (dB)
     - -36.7
     - -31.4
     - -41.4
   * - gain_error_db (dB)
     - 0.079
     - 0.002
     - 0.100
