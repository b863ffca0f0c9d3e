.. ===========================================================================
.. failures.rst    Design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each entry names the block, what failed, why, and what changed. Figures are
from the schematic at the corner named, on the block's own testbench unless
another bench is given.

1. Core
-------

1.1 LO edges too slow
   The first LO driver (NMOS/PMOS 1.2/2.4, 4/8 and 13/26 um) gave a 49 ps rise
   and a 41 ps fall at tt and widened lo to 25.96%. Doubling the last stage
   only reached 37 ps, because the middle stage's 70 to 80 ps edge was the
   real limit. The taper was redone as 5/12, 20/48 and 30/72 um, which gives
   31 ps at slow_cold and 20 ps at fast_hot (``block_core_tone``).

1.2 LO pulse lost at slow_cold
   A first driver stage with a fanout of about 8 never finished its swing
   inside the 167 ps pulse at slow_cold. Its node peaked at 0.83 V of 1.08 V
   and lo fell short. The retaper of 1.1 fixed it.

1.3 Larger last stage, slower edge
   Sweeping the last NMOS from 30 to 50 um at slow_cold slowed the edge,
   because its own drain and input load grow faster than its drive. The last
   stage stays at 30/72 um.

1.4 Bandwidth short at slow_cold and 0.5 GHz
   With C_B at 7.5 pF the bandwidth at slow_cold and 0.5 GHz was 14.85 MHz,
   under the 15 MHz design goal. C_B is now 6.7 pF, which gives 16.0 MHz
   there and 24.8 MHz at fast_hot and 1.5 GHz.

2. Phase generator
------------------

2.1 Divider miscounts at slow_cold and 3 GHz
   The first divider wrote its latches through 1u/1.5u transmission gates into
   about 25 fF of keeper and output load. At ss, 1.08 V and -40 C the write
   took more than a quarter clock, the overlapping clock edges let the keeper
   fight it, and the divider counted by about three (widths of 54 to 61%).
   Wider gates with a smaller keeper stalled it. The latches are now clocked
   inverters (2u/4u stacks) that drive their node, held by a weak
   cross-coupled pair, and the divider toggles at all three corners at 1.5 GHz.

2.2 Divider stuck at start-up
   Two early dividers started from an operating point with both latch sides
   level, or circulated a both-high state, and never toggled. The keeper pairs
   are 10% unequal, which resolves a level start at every corner without
   bending the edges.

2.3 Phases paired unequally
   With clkb an inverter behind clk, and master and slave outputs behind
   different numbers of stages, phases 0 and 2 differed from 1 and 3 by 1.5
   points at tt and 8 points at slow_cold. Both clocks now pass two stages
   from clk2x (a transmission gate stands in for one inverter), a small
   cross-coupled pair aligns them, and every phase edge follows a rising latch
   node through one equal tap inverter. The pairing is now 0.7 point at tt
   and 1.3 points at slow_cold.

2.4 Untrimmed widening not a fixed time
   The first trailing-edge stretch was a loose copy of the trim cell, with
   floating leg nodes that kept charge from the previous period. Its widening
   was 17 ps at 1.5 GHz but 42 ps at 0.5 GHz at tt, while the trim range was
   23 to 32 ps, so code 15 stayed above 25% at 0.5 GHz. The stretch is now an
   exact copy of the trim ramp held at code 4, and the ramp node is emptied
   every half period.

2.5 Largest step 1.54 times the mean
   Binary current legs give a delay of 1/N, whose steps bend by 1.42 across
   the code, which left no room for both the fast_hot step and the range. The
   trim now switches binary-weighted capacitor units, which gives equal steps.

2.6 Code 15 lost at slow_cold
   The capacitor trim's step grows about 3.6 times from fast_hot to slow_cold,
   because the charging PMOS is weak at ss and -40 C. At code 15 the ph pulse
   is about 81 ps and does not pass the core's LO driver. This is open, and
   the range bench at slow_cold fails on it.

3. Benches
----------

3.1 Transient run twice in batch mode
   A deck with a ``.tran`` card and ``run`` in its ``.control`` block ran the
   transient again after the control block, and the second run failed the
   ``param=`` measures, which voided the run. Every deck now ends its control
   block with ``quit``, and quotes ``param='...'`` expressions.
