.. ===========================================================================
.. design_review.rst    Review findings of the plan and what covers them
.. ===========================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan by hand and with an ideal model of
the kernel, and no transistor simulation was run for the review. A second
review of the plan added cases C1 to C3. Each finding below gives the failing
case, its severity, the fix or the reason for none, and the run or test that
covers it. Bench names are those of ``signoff/piestack.toml``.

The findings are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A search that keeps a bit while the pulse is wide ends every phase up
       to one step over 25%, and switches conduct from their threshold, so
       neighbours overlap at fast_hot and gain drops 2 to 4 dB per point.
     - serious
     - The search ends with code + 1, saturating, so every phase ends at or
       under 25%. Benches print the clearance and largest gap between
       neighbours at the switch threshold of the corner.
     - mixer (gain at tt and fast_hot, clearance_pts), trim (clearance_pts)
   * - R2
     - The gain budget charged R_on and under-charged bottom-plate
       capacitance. At 26.8% the slow corner fell to 2.65 to 3.5 dB.
     - serious
     - Switches of 30 um (R_on about 20 ohm) keep the bottom plates small. The
       budget was rebuilt around 3.8 dB.
     - mixer gain at slow_cold (schematic; extracted core not drawn yet)
   * - R3
     - Equation 20 is used outside its range, so the pole at slow_cold and
       0.5 GHz came out at 14.1 to 14.6 MHz.
     - serious
     - C_B sized from transistor runs at both ends of the LO range. C_B is
       6.7 pF, because 7.5 pF gave 14.85 MHz at slow_cold and 0.5 GHz.
     - mixer bw_mhz at three corners, 0.5 and 1.5 GHz
   * - R4
     - The I/Q difference cancels the even response, so a 2fLO row measured
       there can never fail.
     - moderate to serious
     - The row measures the per-path even mode ((bb0 + bb2) - (bb1 + bb3))/4
       at 2fLO + 10 MHz, fitted at 10 MHz over a whole cycle.
     - mixer h2_rejection_db at 0.5 and 1.5 GHz; tests/test_measure.py
   * - R5
     - At a first trial of code 8 every phase is narrow, so a dead detector
       scores 4 of 4.
     - moderate
     - The bench holds codes 0, 15, 0, 15, and the first round must keep bit 3
       exactly on the two wide phases.
     - calcheck, and the detector fault that it catches
   * - R6
     - The CI budget counted 230 CPU-minutes where the rows need 300 to 380.
     - moderate
     - 200 MHz calibration clock, trim row at 1.5 GHz only, codes 0 and 15
       alone in the range bench, short offset bench.
     - CI wall time printed by ``.ci/run``, CPU per simulated ns in the README
   * - R7
     - Two equal RC sections do not settle in six cycles, and one averager
       starts at VDD.
     - moderate
     - Second section R x10 and C /10, eight cycles of settling, reset held
       100 ns with the detector enabled.
     - trim, calcheck
   * - R8
     - A PMOS StrongARM resets both outputs low, which sets a NAND latch every
       cycle, so every code ends at 15.
     - moderate
     - NOR SR latch.
     - calcheck
   * - R9
     - Ripple and settling of the averager were under-budgeted.
     - minor
     - Impedance-scaled second section, and the row is held at 1.5 GHz, where
       ripple is smallest.
     - trim, and ``make trim-0g5`` for the 0.5 GHz set (doc/crossings.rst)
   * - R10
     - Off switches conduct under negative swing at about -17 dBm at
       fast_hot, so a linear IIP3 model means nothing.
     - minor
     - Gain tones stay at -30 dBm available. The model takes the switch
       I-V from its block runs, but its quasi-static record leaves out the
       off switch's conduction, so its IIP3 is an upper bound.
     - mixer, and the model's iip3 (stretch)
   * - R11
     - The rise fit reads the pole, 19.7 MHz, where the steady-state -3 dB
       point is 17.7 MHz.
     - minor
     - The figure is the envelope time constant, as the specification
       defines it. The model prints the -3 dB point beside it (19.8 against
       20.3 MHz at tt and 1.5 GHz, run of commit 61678f3).
     - mixer bw_mhz, and the model's bw_3db_mhz
   * - C1
     - Comparator offset of 2.5 sigma aims the search at 25.6%, so every
       phase can end overlapping its neighbour, and gain is never simulated
       with mismatch.
     - serious
     - See the second review below.
     - trim clearance_pts over ten mismatch samples at slow_cold
   * - C2
     - Codes found at 0.5 GHz are wrong after tuning to 1.5 GHz, because one
       point is three times longer in time at 0.5 GHz.
     - serious
     - Calibration always runs at fLO 1.5 GHz, where a point is the shortest
       time, and the codes are kept over the LO range.
     - mixer at 0.5 and 1.0 GHz, which calibrates at 1.5 GHz first
   * - C3
     - A slicer that trips below the switch threshold rises far slower than it
       falls, so the sensed pulse ends tens of points late at 1.5 GHz.
     - serious
     - The slicer is a buffered copy of lo_k with matched rise and fall delays
       that trips near VDD/2, so the average reads the 50% width.
     - offset, calcheck, trim

Runs for the serious findings
-----------------------------

The figures below are from the sign-off run of commit e91304f (``.ci/run``
on a clean clone), on the schematic with estimated wire loads. The mixer
bench calibrates at fLO 1.5 GHz before each run.

The table gives the mixer figures at each corner and LO frequency.

.. list-table::
   :header-rows: 1

   * - Corner, fLO
     - Gain (dB)
     - Bandwidth (MHz)
     - 2fLO rejection (dB)
     - Clearance (points)
     - Widths after trim (%)
   * - tt, 1.5 GHz
     - 4.78
     - 20.2
     - 33.1
     - -1.32
     - 24.6 to 25.0
   * - tt, 1.0 GHz
     - 4.56
     - 21.9
     - 31.4
     - -1.57
     - 25.5 to 25.7
   * - tt, 0.5 GHz
     - 4.78
     - 17.4
     - 29.7
     - -0.83
     - 25.3 to 25.4
   * - slow_cold, 1.5 GHz
     - 5.52
     - 10.7
     - 32.4
     - 4.00
     - 18.4 to 22.5
   * - slow_cold, 0.5 GHz
     - 3.33
     - 17.9
     - 28.6
     - -2.29
     - 27.1 to 27.2
   * - fast_hot, 1.5 GHz
     - 4.26
     - 24.7
     - 33.0
     - -2.14
     - 25.2
   * - fast_hot, 0.5 GHz
     - 4.76
     - 18.7
     - 29.8
     - -0.78
     - 25.1

R1 shows as a negative clearance at the switch threshold after trim at tt
and fast_hot, an overlap of up to 2.1 points, which still leaves 4.26 dB at
fast_hot. R2 shows in the slow_cold gain of 5.52 dB at 1.5 GHz, though with
phases narrowed to 18 to 22% by the fault of doc/failures.rst 2.6. R3 shows
in the bandwidth at both ends of the LO range, which misses only at
slow_cold and 1.5 GHz for the same reason. R4 shows as a per-path even-mode
rejection of 28.6 to 33.1 dB, where the review's ideal kernel put the I/Q
difference at 98 to 107 dB.

Second review of the plan
-------------------------

Three cases were worked through the plan by reading, and were then run on
the first transistor cut. The runs named below are those of the sign-off
configuration at the stated corner, on the schematic with estimated wire
loads.

C1, comparator offset and overlap under mismatch
   The plan trimmed the conduction window with a slicer set below the switch
   threshold, and simulated gain only without mismatch. The slicer is now a
   matched buffer that reads the 50% width (C3), and the search still ends on
   the narrow side. The clearance between neighbours at the switch threshold
   is printed by every mixer and trim run, and the project's own row
   ``trim_clearance`` holds it over the ten mismatch samples of the trim
   bench at slow_cold. Non-overlap gating in the phase generator, which the
   case proposed, was not built, because a gate that holds each phase until
   its neighbour has fallen also clamps an untrimmed pulse below 25%, and
   calcheck then cannot tell a dead detector from a working one. Gain over
   mismatch samples is not simulated, because a whole-circuit mixer run costs
   about 25 CPU-minutes.

C2, codes found at one LO frequency and used at another
   The case held for the plan, which calibrated at whatever frequency was
   running. Calibration now always runs at fLO 1.5 GHz, and the mixer bench
   switches the clock to the LO under test after the search. This only works
   if every trim step and the untrimmed widening are fixed times. The first
   phase generator failed that (4.5 in doc/failures.rst), and the second one
   holds it at tt but not at slow_cold, where code 1 gives 18.4 to 22.5% at
   1.5 GHz and 27.1 to 27.2% at 0.5 GHz.

C3, slicer below the switch threshold
   The case held for the plan's slicer. The slicer is now a NAND of lo_k and
   cmp_en followed by one inverter, sized for equal rise and fall delays
   (within 2.2 ps at tt and 0.5 ps at the extremes on ``block_detector``).
   The search therefore trims the 50% width, which the trim accuracy row
   judges.

Review of the first circuit
---------------------------

The first circuit, with all four blocks as transistors, the search in
d_cosim and CI green at tt, was reviewed by reading its netlists and decks
and by short runs on the schematic. The plan was then revised, and one
reviewer who had no part in it checked the revision by reading and
calculation. D1 to D6 come from the reading and the runs, D7 to D10 from the
reviewer. The table gives each finding with its fix and the run or row that
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every code held on all phases at slow_cold and 1.5 GHz gave 24.0 to
       26.5% at code 0 and no pulse at codes 4, 8 and 12, because the ramps
       did not reach their threshold inside the 167 ps pulse.
     - serious
     - Phase cell redrawn: light ramp inverters that trip low, lead and
       trail in five stages each, a NOR pulse gate (doc/failures.rst 2.6 to
       2.13).
     - rows trim_step, trim_range, trim_accuracy, bandwidth at slow_cold;
       sweep at slow_cold and range at fast_hot in doc/crossings.rst
   * - D2
     - Trim units were PMOS capacitors on their own floating n-well, whose
       capacitance and diode the models do not see.
     - moderate
     - NMOS gate capacitors with the switched node on source and drain, and
       a PMOS that ties every clear unit to vdd (doc/failures.rst 2.7, 2.9).
     - sweep and range; the phase generator is not drawn yet
   * - D3
     - Whole-circuit runs at their 40-minute limit and CI at 67 minutes.
     - serious
     - Reset of 30 ns and a search of 82 ns at a 500 MHz clk_cal. The
       drawn core enters whole-circuit runs with its fingers merged, the
       logic's outputs reach the analog without buffer cells in the
       benches, and the offset bench runs at the default reltol (doc/
       failures.rst 1.8, 3.6, 3.10, 3.11, 3.12, 4.7, 4.9).
     - CI wall time and the cost table of the README
   * - D4
     - A change of sel shared 8 to 9% of the difference between two phases
       with the comparator input, and shrinking the averagers raises it.
     - moderate
     - See D7.
     - calcheck, trim_accuracy
   * - D5
     - The ÷2 has no reset, and nothing showed that it starts from every
       latch state at every corner.
     - moderate
     - Bench divider_start with each state set by ``.ic``. The four latch
       states start at every corner. A start with both sides of each latch
       level is held by the writers at tt and slow_cold, and four repairs
       failed (doc/failures.rst 5.1).
     - rows divider_start (met) and divider_level_start (open, listed)
   * - D6
     - The window at the switch threshold is wider than the 50% width by 1.9
       points at fast_hot, so clearance there overstates the cost of
       overlap.
     - minor
     - The model draws the trim's and the comparator's mismatch 1,000
       times at each corner after its own search (own row gain_mismatch,
       3.95 dB worst, at fast_hot, in the run of commit 61678f3).
     - trim clearance_pts at slow_cold, and gain_mismatch
   * - D7
     - After a change of sel the shared charge decays with the averager's
       time constant, so a decision one cycle later can flip.
     - serious
     - The comparator is clocked on decision cycles only, through the
       logic's strobe, and every decision comes 1.5 cycles after sel
       moves, with C2 about 18 times the comparator input (doc/failures.rst
       3.3, 3.11, 3.12).
     - calcheck, trim_accuracy
   * - D8
     - The CPU budget was low by 3,000 to 8,000 CPU-s, because the tone
       costs more than the plan assumed once the logic stays in the run.
     - moderate
     - Benches cut toward the budgets of architecture section 6, with the
       cost of each measured again. The trim, calcheck and offset budgets
       are met and the mixer budget is missed, and CI takes 48 minutes
       against the 50-minute goal (doc/failures.rst 4.8).
     - the cost table of the README
   * - D9
     - The step row at fast_hot and the range row at slow_cold pass for
       almost any current-starved cell.
     - moderate
     - Step ratio between slow_cold and fast_hot near 2 with NMOS units,
       largest step and range recorded at both ends.
     - sweep at slow_cold and range at fast_hot in doc/crossings.rst
   * - D10
     - Overlap under mismatch is never simulated at fast_hot.
     - moderate
     - To come with the model and the agreement bench, which are not built
       yet.
     - listed as not built (agreement)

The figures below are from the clean-clone sign-off run of commit e1bf560,
with the core extracted and the other blocks as schematics. For D1 and D9,
the trim step at fast_hot is 0.30 point, every code keeps a pulse at every
corner, and the trim accuracy over the ten slow_cold samples is 0.20 to
1.20 points against the 2 point limit, while the range still misses in
sample 6 at 1.5 GHz (-0.22 point) and in samples 6 and 7 at 0.5 GHz (-0.02
and -0.06 point). The bandwidth at slow_cold is 15.9 MHz at 0.5 GHz and
17.6 MHz at 1.5 GHz, where the first circuit gave 10.7. For D3 and D8, the
cost of each bench and the CI wall time (48 minutes) are in the README.
For D6 the clearance at the switch threshold after trim is -1.34 to -3.34
points over the ten slow_cold trim samples, where gain was not simulated,
and the nominal mixer runs give 4.20 to 5.02 dB. Most of the overlap comes
from skew between the falling edges of the phases (doc/failures.rst 2.20).
For D7, calcheck reads 4 of 4 with the decision 1.5 cycles after sel
moves, and the detector fault that stops the comparator clock is caught by
it.

Review of the second landing
----------------------------

After the corners, the drawn core, the model and the logic landed, the
netlists, the decks that rows read, the search, the model and the failure
notes were read once more against the specification. E1 to E5 come from that
reading, E6 and E7 from the failure notes, and E8 from a run of the mixer
bench on the core's extraction as drawn. The table gives each finding with
its fix and the run, row or test that covers it now. E4 and E6 are still
open, with their rows in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - block_skew at slow_cold gives fall-spacing errors of 1.89 points rms,
       and the trim bench overlaps of 1.34 to 3.34 points, while the model's
       draws kept the nominal fall positions, so gain_mismatch could not see
       the overlap that fails trim_clearance. No transistor run measured
       gain with mismatch.
     - serious
     - The model fits a zero-sum fall offset per phase from ten seeded
       phase generator runs into the core's LO drivers and draws it
       (doc/failures.rst 6.4). The trim bench keeps a tone on the input
       from the start and prints the gain, clearance, fall spacing and I/Q
       phase error of every sample (own row trim_gain, doc/failures.rst
       4.10).
     - gain_mismatch and width_error with fall_spacing_sigma_pts printed;
       trim_gain at slow_cold over ten samples
   * - E2
     - The model's offset came from the preamplifier and StrongARM alone
       with no mean and one offset for all phases, its trim spread from one
       seed, and its widths at 0.5 GHz from a fixed widening.
     - serious
     - Offset mean and sigma per phase from block runs of the whole
       detector, the trim spread over ten seeds, widths at another fLO from
       the shift measured there, and a known-answer test of the offset's
       sign (doc/failures.rst 6.2, 6.3, 6.6).
     - model_agreement at three corners; tests/test_model.py; the 0.5 GHz
       model widths against the trim-0g5 set in doc/model.rst
   * - E3
     - The range margin read only the code-15 end, so a phase below 25% at
       code 0 did not count against trim_range.
     - moderate
     - The margin is the smaller of w0 - 25 and 25 - w15 over the phases,
       and both ends are printed. The search raises cal_error for a phase
       narrow at code 0. With the driver and step of E7 every code-0 width
       is above 26.5% at slow_cold (doc/failures.rst 2.27).
     - trim_range at slow_cold at 0.5 and 1.5 GHz (0.5 GHz open, listed);
       tests/test_post.py
   * - E4
     - A level start of the divider leaves two phases dead, and the search
       still ends with done.
     - serious
     - The search raises cal_error, with done low, for a phase that stays
       wide at code 15 or narrow at code 0. A divider with pull-down
       writers starts from every state (doc/failures.rst 5.2), but no
       phase stage was found that ends its pulses on its falling latch
       nodes at slow_cold (2.24 to 2.26, 5.3), so it was not kept. The
       datasheet has clk2x started after the supply, which the divider
       leaves in order at every corner.
     - logic_bench cal_error cases; divider_clock_ramp_start;
       divider_level_start (open, listed)
   * - E5
     - Reset release was not synchronised to clk_cal, so a release near an
       edge could let the first decision come 3 ns after bit 3 was set.
     - moderate
     - A two-flop synchroniser inside piestack_cal, with rst_n a false path
       to its two flops alone (doc/logic.rst).
     - logic_bench cases released from -2 ns to +2 ns of an edge;
       logic_reset; flow slack
   * - E6
     - The untrimmed falling edges pass about 830 ps of per-phase stages at
       slow_cold, whose mismatch gives 1.89 points rms of spacing error.
     - serious
     - Ending every pulse from a shared window per pair of phases cut the
       spacing error to 0.35 point rms at fast_hot, but no variant fitted
       the ramp delays into a quarter period at slow_cold and 1.5 GHz
       (doc/failures.rst 2.24 to 2.26), so the phase stages of 2.23 stay.
       The falling edge under its own calibration is the remaining
       repair. The model draws the spread that the present stages leave.
     - trim_clearance (open, listed); block_skew
   * - E7
     - The LO driver's narrow-pulse limit was named as the repair for
       trim_range and not tried.
     - moderate
     - The driver's first stage drives a fanout of 2, so it passes ph
       pulses down to about 12 to 15% at slow_cold (doc/failures.rst 1.9),
       the core is drawn again, and the trim step at slow_cold is raised
       to 0.62 to 0.82 point (2.27).
     - trim_range, trim_step, core_gain, gain
   * - E8
     - The power row was read on the merged core netlist, which under-reads
       supply power against the extraction it is made from.
     - minor
     - The results tables take the power row from make power-extracted, on
       the extraction as drawn.
     - power; tests/test_results_tables.py

The figures below are from the clean-clone sign-off run of commit 82c1ae6.
For E1, the trim bench's gain after the search over the ten slow_cold
samples is 3.44 to 5.26 dB, with fall-spacing errors of 0.66 to 2.35 points
rms and I/Q phase errors of -4.4 to +8.0 degrees, and the model's worst
draw of gain_mismatch is 3.67 dB at fast_hot. For E2, the agreement bench
puts the model within 0.10 dB of the transistors at every corner, and the
widest codes of the draws give 3.29 dB on the transistors at fast_hot. For
E3 and E7, the range margin at slow_cold is 0.81 to 4.20 points at 1.5 GHz
and -0.08 to +0.75 at 0.5 GHz, every code-0 width clears 25% by at least
1.4 points, no trim sample raises cal_error, the step at fast_hot is at
most 0.38 point, and core_gain is 3.28 dB at fast_hot. For E4, the divider
leaves its four latch states and a start with the clock ramping from a rail
in order at every corner, and level starts give 0, 1 and 4 of 4 at tt,
slow_cold and fast_hot. For E5, the logic bench passes its 90 cases with
releases from -2 ns to +2 ns of a clock edge, and the flow's slack is 0.236
ns at slow and 0.075 ns at fast. For E6, the clearance after trim is -1.46
to -3.72 points over the ten slow_cold samples.
