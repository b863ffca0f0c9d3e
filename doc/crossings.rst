.. ===========================================================================
.. crossings.rst    Runs beyond the sign-off corners and their results
.. ===========================================================================

Crossings and recorded sweeps
=============================

1. Trim characteristic at the ends of the corners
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
