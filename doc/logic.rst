.. ===========================================================================
.. logic.rst    Search logic, its model and its verification
.. ===========================================================================

Search logic
============

1. Search
---------

piestack_cal (rtl/piestack_cal.sv) trims the four LO phases with one
bit-major successive-approximation pass on clk_cal. Every phase is first
compared once at code 0, on the average that settled while reset was held.
Then, for bit 3 down to 0, the trial bit of every code is set and each phase
is compared once in the order 0 to 3. A trial bit is kept while the
comparator reads the pulse wider than 25%. After bit 0 the code of every
phase within range is raised by one, so that it ends on the narrow side of
25%. A phase out of range is reported on cal_error (section 3).

Trial bit 3 needs no decision, so a phase takes it as soon as its code-0
comparison has fired. Each later trial bit is set when the previous decision
of its phase is read, and its averager settles while the other three phases
are compared.

The ports of piestack_cal are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - Calibration clock clk_cal, 500 MHz
   * - rst_n
     - in
     - Active-low reset, asserted asynchronously and released through a
       two-flop synchroniser on clk. Hold it low for at least 30 ns with the
       LO running
   * - dec
     - in
     - Comparator decision, high when the selected pulse is wider than 25%
   * - trim[15:0]
     - out
     - Four 4-bit codes, phase k on trim[4k+3:4k], 0 under reset
   * - sel[1:0]
     - out
     - Phase routed to the comparator, 0 under reset
   * - cmp_en
     - out
     - Detector enable, high under reset and during the search
   * - strobe
     - out
     - High for the cycle in which the comparator fires
   * - done
     - out
     - High once every code is found, held until reset
   * - cal_error
     - out
     - High when a phase cannot reach 25% within its codes, held until
       reset. done stays low

2. Reset
--------

rst_n clears the two synchroniser flops asynchronously, and their output
resets every other flop, so the codes fall to 0 and the detector is enabled
as soon as rst_n falls. The release reaches the search only at the second
rising edge of clk after it, so every flop leaves reset in the same cycle
whatever the phase of the release. A release inside the setup and hold
window of the first flop can be taken one edge later, which delays the whole
search by one cycle and changes nothing else.

3. Out of range
---------------

A phase is out of range in two cases. It still reads wide at code 15, when
every trial bit was kept, or it reads narrow at every trial and at code 0.
Its code-0 decision is taken before its trials, so the second case costs no
extra comparison. A phase that reads narrow at code 0 but wide at a later
trial, which only a table that widens again can give, is not out of range,
because the search found a code that reads wide.

When a phase is out of range, the search still ends at the same edge. cmp_en
falls and cal_error rises, and done stays low. The codes are left as below.

.. list-table::
   :header-rows: 1

   * - Phase
     - Code left
   * - Wide at code 15
     - 15, the narrowest
   * - Narrow at code 0
     - 0, the widest
   * - Within range
     - Its search result raised by one

4. Timing
---------

The cycle counts below follow from FIRST_SETTLE_CYCLES = 2 and
SELECT_WAIT_CYCLES = 1, counted in rising edges of clk after reset release.
strobe rises at an edge, the comparator evaluates in the low half of that
cycle, and its decision is read two edges after the strobe edge.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 1, 2
     - Release passes the synchroniser
   * - 3
     - strobe rises for the code-0 comparison of phase 0, selected since reset
   * - 4
     - Phase 0 takes trial bit 3, and sel moves to phase 1
   * - 5 to 10
     - Code-0 comparisons of phases 1 to 3, one every second edge. sel
       returns to phase 0 at edge 10
   * - 11
     - First settle, one cycle longer than the select wait
   * - 12
     - strobe rises for the bit-3 comparison of phase 0
   * - 13 to 43
     - The other 15 trial comparisons, one every second edge
   * - 44
     - Last code raised, cmp_en low, done or cal_error high

A search takes 44 cycles, which is 88 ns with the 500 MHz clock. In the
whole-circuit benches clk_cal rises at 1 ns and every 2 ns after, and reset
is released at 30 ns, so the search ends at 117 ns.

The settling that each decision gets is given below, with the step response
of the averager (two sections, poles at 0.95 and 4.4 ns, doc/failures.rst
3.12).

.. list-table::
   :header-rows: 1

   * - Interval
     - Cycles
     - Time
     - Step left
   * - Code 0 held under reset to its comparison
     - at least 17.5
     - at least 35 ns
     - below 0.1%
   * - Trial bit 3 to its comparison
     - 8.5
     - 17 ns
     - 2.7%, 0.22 step of eight
   * - Later trial bit to its comparison
     - 6.5
     - 13 ns
     - 6.7%, 0.27 step of four at bit 2
   * - Change of sel to the comparison
     - 1.5
     - 3 ns
     - see doc/failures.rst 3.12

The code-0 round and the first settle together replace the eight-cycle first
settle before the bit-3 round. With FIRST_SETTLE_CYCLES = 1 the search would
end one edge sooner, but trial bit 3 would then settle for 15 ns and leave
4.2% of eight steps, or 0.34 step, the largest error of the search. The
second cycle costs 2 ns of every whole-circuit run.

5. Model
--------

piestack/search.py holds the search as plain functions. Widths are the 50%
widths in percent, and the offset is the comparator's input offset in points
of duty, positive when it reads a pulse wider. The functions are listed
below.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``phase_code(widths_of_phase, offset_pts)``
     - The code that the search leaves on one phase
   * - ``phase_error(widths_of_phase, offset_pts)``
     - True when that phase is out of range
   * - ``expected_codes(widths, offset_pts)``
     - The four codes that piestack_cal must find, from widths[phase][code]
   * - ``cal_error(widths, offset_pts)``
     - True when piestack_cal must raise cal_error and keep done low
   * - ``search_cycles()``
     - Rising edges from reset release to done, from the constants in the RTL
   * - ``cal_time_s(f_cal)``
     - search_cycles() divided by the calibration clock frequency

The synchroniser's two stages are fixed in the model, and the logic bench
fails if the RTL ends its search at another edge.

6. Verification
---------------

The search bench (benches/logic/piestack_cal_tb.sv, Verilator) runs every
case of tests/cases/piestack_cal_cases.txt. Its comparator samples the width
of the selected phase at its present code, plus the offset, in the low half
of the strobe cycle, and its latch changes only at the next rising edge, so
logic that reads dec a cycle early sees the previous decision. Reset is held
for 16 cycles and released at the case's offset from a rising edge of clk.
A case fails when an output is not at its reset level before the release,
when a code or cal_error differs from the model, when done is not the
inverse of cal_error, when the search does not end at the model's cycle,
when the comparator fires other than 20 times, when a phase is compared less
than 13 ns after its code moved, or when an output moves after the end. A
release at the same instant as a rising edge may be taken at that edge, so
that case may also end one edge sooner. Verilator takes it at that edge.

The cases are written by ``python3 -m piestack.logic_cases`` (seed 20261221)
on a grid of 1/1024 point, so the model and the bench agree exactly at 25%.
The bench stops with an error if the file is not what the model gives now.
The 90 cases are grouped below.

.. list-table::
   :header-rows: 1

   * - Group
     - Cases
   * - Ends of the range
     - Codes 1 and 15 on every phase and mixed, within range
   * - Out of range
     - Every phase narrow at code 0, every phase wide at code 15, one phase
       of either kind among phases within range, and both kinds together
   * - Close to 25% at the ends
     - Code-0 and code-15 widths one grid unit above 25%, at 25% and one
       unit below, widths brought to 25% or one unit past it by an offset of
       0.5 point, and both ends close on different phases
   * - Narrow at code 0, wide further down
     - Ends within range at code 12
   * - Within range
     - Equal widths, widths exactly at 25% with and without an offset, one
       unit above 25%, phases on both sides of 25% untrimmed, offsets of
       -2, -0.75, +0.75 and +2 points, and one table that widens again
   * - Reset release
     - One table released at -1999, -1000, -500, -3, -1, 0, +1, +3, +500 and
       +1999 ps from a rising edge
   * - Random
     - 48 tables with random widths, offsets and release times, 17 of them
       out of range

The reset test (benches/logic/piestack_cal_reset_tb.sv, Icarus) asserts
reset while clk and dec are unknown, glitches clk through x and z, drives
dec through every level, releases reset for a whole search, and asserts it
twice more in the middle of a search. It then releases reset 1 ps before a
rising edge of clk and at the same instant, each for a whole search. Outputs
are sampled every 250 ps from the first assertion, and every sample with an
x or z bit is counted.

The flow script (``python3 -m piestack.flow``) runs the stock OpenROAD flow
on flow/piestack_cal/config.mk at 500 MHz with the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners and a 5% derate on cells and nets. In
flow/piestack_cal/constraint.sdc, rst_n has no input delay and a false path
to the reset pins of the two synchroniser flops, and the synchronised reset
is timed from the second flop with recovery and removal checks at every
other flop. The constraints stop the flow if the two synchroniser pins are
not found. The script works in the run folder, or in build/flow. Violations
are the global router's overflow and antenna nets and the detailed router's
DRC errors and antenna nets. Slack is taken in one OpenSTA session for each
corner on the routed database and its extracted SPEF, with the clock
propagated, and that session also counts the timing endpoints reached from
rst_n, which must be the two synchroniser pins alone.

The results below are from ``signoff sim`` of the logic and flow benches on
commit f3e4a07. The CPU-seconds include the Verilator build.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
     - CPU-s
   * - logic.failures
     - 0 of 90 cases
     - 0
     - 16
   * - logic.reset_unknowns
     - 0 of 2264 samples
     - 0
     - (in the above)
   * - flow.violations
     - 0
     - 0
     - 164
   * - flow.slack_slow_ns
     - 0.2363 (setup; hold 0.2448)
     - at least 0
     - (in the above)
   * - flow.slack_fast_ns
     - 0.0749 (hold; setup 1.0302)
     - at least 0
     - (in the above)

The reset paths of the same run are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Recovery slack (ns)
     - Removal slack (ns)
   * - slow
     - 0.63
     - 0.52
   * - fast
     - 1.40
     - 0.18

The slow corner's worst setup path ends at a trim flop (0.2363 ns, against
0.0325 ns before the synchroniser and cal_error were added). The code of the
phase being decided is captured in its own register when the comparator
fires, so the path from dec into trim does not pass the select of one phase
of four. The fast corner's worst hold path is the direct connection between
the two synchroniser flops.
The routed block holds 4,948 um2 of cells (293 instances, 51 flops) in a
100 um core.

7. Planted fault
----------------

tests/faults/cal_increment_wraps.patch drops the saturation of the final
increment, so a phase that kept every trial bit wraps from 15 to code 0, the
widest pulse. Applied to a copy of commit f3e4a07, the search bench gave
failures = 8 (the eight cases with a phase wide at code 15), and the reset
test still gave 0.
