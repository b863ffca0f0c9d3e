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

2. Benches
----------

2.1 Transient run twice in batch mode
   A deck with a ``.tran`` card and ``run`` in its ``.control`` block ran the
   transient again after the control block, and the second run failed the
   ``param=`` measures, which voided the run. Every deck now ends its control
   block with ``quit``, and quotes ``param='...'`` expressions.
