.. ===========================================================================
.. logic.rst    Search logic, its model and its verification
.. ===========================================================================

Search logic
============

1. Search
---------

piestack_cal (rtl/piestack_cal.sv) trims the four LO phases with one
bit-major successive-approximation pass. For bit 3 down to 0 the trial bit of
every code is set, and each phase is then compared once in the order 0 to 3.
A trial bit is kept while the comparator reads the pulse wider than 25%.
After bit 0 each code is raised by one, saturating at 15, so that every
phase ends on the narrow side of 25%. The search therefore never leaves code
0, and a phase that is narrow at every code ends at code 1. The width at
code 0 is never compared.

The cycle counts below follow from FIRST_SETTLE_CYCLES = 8 and
SELECT_WAIT_CYCLES = 1, counted in rising edges of clk after reset release.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 1
     - Bit 3 set on every phase
   * - 2 to 9
     - First settle, strobe rises at edge 9
   * - 10
     - Comparator has fired in the low half of the strobe cycle, sel moves
       to the next phase
   * - 11
     - dec read for the previous phase while strobe rises for the next
   * - 12 to 40
     - The other 15 decisions, one every two edges
   * - 41
     - Last code raised, cmp_en low and done high

A search takes 41 cycles, which is 82 ns with the 500 MHz calibration clock.

2. Model
--------

piestack/search.py holds the search as plain functions. Widths are the 50%
widths in percent, and the offset is the comparator's input offset in points
of duty, positive when it reads a pulse wider.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``expected_codes(widths, offset_pts)``
     - The four codes that piestack_cal must find, from widths[phase][code]
   * - ``search_cycles()``
     - Rising edges from reset release to done, from the constants in the RTL
   * - ``cal_time_s(f_cal)``
     - search_cycles() divided by the calibration clock frequency

3. Verification
---------------

The search bench (benches/logic/piestack_cal_tb.sv, Verilator) runs every
case of tests/cases/piestack_cal_cases.txt. Its comparator samples the width
of the selected phase at its present code, plus the offset, in the low half
of the strobe cycle, and its latch changes only at the next rising edge, so
logic that reads dec a cycle early sees the previous decision. A case fails
when a code differs from the model, when done does not come at the model's
cycle, or when an output moves after done. The cases are written by
``python3 -m piestack.logic_cases`` (seed 20261221) on a grid of 1/1024
point, so the model and the bench agree exactly at 25%. They hold codes
ending at 1 and 15 on every phase, equal widths, widths exactly at 25% with
and without an offset, phases on both sides of 25% untrimmed, offsets of
both signs and one table that widens again, and 48 random tables. The bench
stops with an error if the file is not what the model gives now.

The reset test (benches/logic/piestack_cal_reset_tb.sv, Icarus) asserts
reset while clk and dec are unknown, glitches clk through x and z, drives
dec through every level, releases reset for a whole search, and asserts it
twice more in the middle of a search. Outputs are sampled every 250 ps from
the first assertion, and every sample with an x or z bit is counted.

The flow script (``python3 -m piestack.flow``) runs the stock OpenROAD flow
on flow/piestack_cal/config.mk at 500 MHz with the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners and a 5% derate on cells and nets. It works in
the run folder, or in build/flow. Violations are the global router's
overflow and antenna nets and the detailed router's DRC errors and antenna
nets. Slack is taken in one OpenSTA session for each corner on the routed
database and its extracted SPEF, with the clock propagated.

The results below are from ``signoff sim`` at tt on commit 56bc487, with
the two command benches added to a scratch copy of the configuration. The
CPU-seconds include the Verilator build (about 20 s of the logic bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
     - CPU-s
   * - logic.failures
     - 0 of 65 cases
     - 0
     - 26
   * - logic.reset_unknowns
     - 0 of 1224 samples
     - 0
     - (in the above)
   * - flow.violations
     - 0
     - 0
     - 272
   * - flow.slack_slow_ns
     - 0.0325 (setup; hold 0.3996)
     - at least 0
     - (in the above)
   * - flow.slack_fast_ns
     - 0.1383 (hold; setup 1.0289)
     - at least 0
     - (in the above)

The slow corner's setup slack is thin. Its path runs from pending_phase
through the select of the code being decided and the saturating increment
into trim. The routed block holds 3,856 um2 of cells in a 100 um core. A
placement density of 0.75 in place of 0.55 left 0.0129 ns (the same flow with
PLACE_DENSITY=0.75 on the files of commit 56bc487), so 0.55 stays.

4. Planted fault
----------------

tests/faults/cal_increment_wraps.patch drops the saturation of the final
increment, so a phase that kept every trial bit wraps from 15 to code 0, the
widest pulse. Applied to a copy of commit 5dce01b, the search bench gave
failures = 14 (the 14 cases that end at 15 on some phase with search result
15), and the reset test still gave 0.
