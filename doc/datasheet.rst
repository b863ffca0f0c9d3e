.. ===========================================================================
.. datasheet.rst    piestack datasheet
.. ===========================================================================

piestack datasheet
==================

1. Design
---------

piestack is a four-path capacitive-stacking N-path mixer for the front end
of a wideband software-defined radio receiver in IHP SG13G2. It gives
passive voltage gain from a 50 ohm source to baseband over a 0.5 to 1.5 GHz
LO, from one 1.08 to 1.32 V supply, and trims its own LO pulse widths at
start-up.

Each path stacks a small C_R in series with a larger C_B, so C_B sets the
baseband pole while the RF node sees little parasitic capacitance (Zijlma et
al., "Analysis and Design of a Low-Loss 1-10 GHz Capacitive Stacking N-Path
Filter/Mixer", Sections II and III). The design has four blocks and a
search logic:

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - piestack_core
     - Four LO driver chains, eight switches and four C_R, drawn and extracted
   * - piestack_baseband
     - Four C_B of 6.7 pF
   * - piestack_phasegen
     - Input buffer, static master-slave divider by two, and per phase a
       rising-edge delay cell under a 4-bit binary trim, a fixed copy that
       widens the falling edge, a pulse gate and a pre-driver
   * - piestack_detector
     - Per phase a slicer and two RC sections, a 4:1 mux, a 3R:1R divider
       for VDD/4, a preamplifier, a PMOS StrongARM and a NOR latch
   * - piestack_cal
     - Bit-major successive-approximation search in SystemVerilog

2. Ports
--------

The top level ``piestack`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - rf
     - in
     - 0 V DC
     - RF input from a 50 ohm source
   * - bb0 .. bb3
     - out
     - 0 V DC
     - Baseband node of each path; gain and bandwidth hold with 0.5 pF on
       each node and no resistive load
   * - clk2x
     - in
     - 0 to VDD
     - Clock at 2fLO (1 to 3 GHz), 50% duty
   * - trim0 .. trim15
     - in
     - 0 to VDD
     - Four 4-bit codes, phase k on trim[4k+3:4k], code 0 widest
   * - sel0, sel1
     - in
     - 0 to VDD
     - Phase routed to the comparator
   * - cmp_en
     - in
     - 0 to VDD
     - Enables the slicers and the comparator
   * - strobe
     - in
     - 0 to VDD
     - Clocks the comparator in decision cycles only
   * - clk_cal
     - in
     - 0 to VDD
     - Calibration clock, 500 MHz
   * - dec
     - out
     - 0 to VDD
     - High while the selected pulse is wider than 25%
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - Single supply

The search ``piestack_cal`` takes clk (clk_cal), rst_n and dec, and drives
the trim, sel, cmp_en and strobe ports above with two status outputs. Its
ports outside the analog table are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rst_n
     - in
     - Active low. Asserted asynchronously and released through a two-flop
       synchroniser on clk_cal, so it needs no timing relation to clk_cal.
       Hold it low for at least 30 ns with the LO running
   * - done
     - out
     - High at the 44th rising edge of clk_cal after release when every
       phase is within range, held until reset
   * - cal_error
     - out
     - High at the same edge, with done low, when a phase cannot reach 25%
       within its codes (still wide at code 15, or narrow at code 0), held
       until reset

3. Trim procedure
-----------------

The widths are trimmed once after power-up, with the LO at 1.5 GHz, where
one point of duty is the shortest time (6.7 ps).

1. Bring vdd up with clk2x held at either rail, then start clk2x at 3 GHz
   and clk_cal at 500 MHz, and hold rst_n low for at least 30 ns with both
   clocks running. Reset holds every code at 0, the widest pulse, with the
   detector enabled, so the averagers settle on the untrimmed widths. The
   divider has no reset. Started with the clock held, it leaves every
   state, but a supply ramp with the clock already running can leave it at
   slow_cold with both sides of each latch level, so that two phases never
   pulse and the search raises cal_error.
2. Release rst_n. After the two-flop synchroniser every phase is compared
   once at code 0, one every second cycle of clk_cal, and takes trial bit 3
   as soon as its comparison has fired. The phases are then compared in
   turn from bit 3 down to bit 0. A trial bit is kept while the pulse is
   still wider than 25%. After bit 0 each code is raised by one, so every
   phase ends at or below 25%.
3. done rises and cmp_en falls at the 44th rising edge of clk_cal after
   reset release (88 ns). The comparator and slicers are then idle and draw
   no current. If a phase still reads wide at code 15, or reads narrow at
   code 0 and at every trial, cal_error rises in place of done, and that
   phase is left at code 15 or 0. Such a part cannot trim that phase to
   25% at this supply and temperature.
4. Retune clk2x to the wanted LO. The codes are kept, but the widening of
   each pulse grows a little as the LO slows, so the widths move with fLO.
   After a search at 1.5 GHz they come out about 0.1 to 0.9 point above 25%
   at 0.5 GHz (25.10 to 25.85% over ten mismatch samples at slow_cold,
   doc/crossings.rst section 3).
5. Calibrate again, by pulsing rst_n, after a change of supply or
   temperature that moves the widths by more than one step.

4. Characteristics
------------------

Gain is per path, from the EMF of the 50 ohm source to the halved
difference of opposite baseband nodes, with a tone at fLO + 1 MHz of -30
dBm available, and the differential I/Q gain is 6.02 dB higher. Gain and
bandwidth hold with 0.5 pF on each baseband node and no resistive load:
more capacitance lowers the bandwidth, and a resistive load lowers the
gain. Bandwidth
is 1/(2 pi tau) of the I/Q envelope settling after the tone starts. The
2fLO figure is the per-path even mode for a tone at 2fLO + 10 MHz, fitted
at 10 MHz over a whole cycle. The Source column says whether a figure comes
from the model, from the schematic, or from the schematic blocks with the
drawn core extracted, either as drawn or with the fingers of each device
merged back into one. Rows that are missed or not built yet are listed in
signoff/pending with their reasons.

The trim bench keeps the same tone on the input through the search, and
its gain (trim_gain) is the signal sideband of the I/Q pair, fitted over
25 ns at the known 1 MHz offset 20 ns after the search. That is the
envelope averaged over a whole 1 MHz cycle, which a window of 25 ns cannot
give when mismatch leaves I and Q with unequal gains. The agreement bench
runs the whole circuit on the codes that the model's search picks and
compares the two gains (model_agreement). At fast_hot it also runs the
codes whose widths are the widest that the model's 1,000 mismatch draws
leave (agreement_widest_gain).

.. results: written by tools/results_tables.py

The table gives each row at its worst point in the clean-clone sign-off run of commit 5bfdce4 (.ci/run, 2026-12-22, SIGNOFF OPEN for piestack and SIGNOFF PASS for piestack_core), and a row with no limit at its largest figure. The source 'schematic, merged extracted core' is the schematic blocks around the core's extraction with the fingers of each device merged back into one. That netlist reads the supply power low, so the power row is from the run of make power-extracted of 2026-12-22 on the circuits of commit 2158c3f, on the extraction as drawn, one device per finger; the merged netlist gave 8.98 mW there.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Unit
     - Worst at
     - Source
     - Status
   * - gain (Voltage gain per path, 50 ohm source EMF to baseband, fLO 1.5 GHz, extracted core)
     - at least 3
     - 4.15
     - dB
     - fast_hot, 1.5 GHz
     - schematic, merged extracted core
     - met on the schematic
   * - gain_lo_range (Voltage gain per path at the low end of the LO range, fLO 0.5 GHz)
     - at least 3
     - 4.80
     - dB
     - fast_hot, 0.5 GHz
     - schematic, merged extracted core
     - met on the schematic
   * - function_typical (Whole circuit calibrates itself and mixes at fLO 1.0 GHz)
     - at least 3
     - 5.02
     - dB
     - tt, 1 GHz
     - schematic, merged extracted core
     - met on the schematic
   * - bandwidth (Baseband -3 dB bandwidth, from the I/Q envelope time constant)
     - at least 14, at most 28
     - 15.8
     - MHz
     - slow_cold, 0.5 GHz
     - schematic, merged extracted core
     - met on the schematic
   * - harmonic_2flo (Response at 2fLO below the fundamental)
     - at least 25
     - 29.52
     - dB
     - tt, 0.5 GHz
     - schematic, merged extracted core
     - met on the schematic
   * - power (Supply power at fLO 1.5 GHz after calibration)
     - at most 12
     - 10.02
     - mW
     - tt, 1.5 GHz
     - schematic, extracted core
     - met on the schematic
   * - trim_accuracy (Every LO pulse width within 25% +-2 points after trim, worst phase)
     - at most 2
     - 1.28
     - points
     - slow_cold, 1.5 GHz, sample 10
     - schematic, merged extracted core
     - met on the schematic
   * - trim_untrimmed (Untrimmed pulse-width error, worst phase, printed)
     - no limit
     - 7.88
     - points
     - slow_cold, 1.5 GHz, sample 6
     - schematic, merged extracted core
     - measured on the schematic (stretch)
   * - trim_step (Largest trim step at fLO 1.5 GHz)
     - at most 1
     - 0.38
     - points
     - fast_hot, 1.5 GHz
     - schematic, merged extracted core
     - met on the schematic
   * - trim_range (Trim range minus untrimmed spread, worst phase)
     - at least 0
     - -0.08
     - points
     - slow_cold, 0.5 GHz, sample 7
     - schematic, merged extracted core
     - missed on the schematic
   * - calcheck (Short typical run, one comparator decision per phase, decisions right)
     - at least 4
     - 4
     -  
     - tt, 1.5 GHz
     - schematic, merged extracted core
     - met on the schematic
   * - comparator_offset (Detector comparator input offset sigma, untrimmed, schematic mismatch)
     - at most 4
     - 3.05
     - mV
     - tt, sigma of 30 samples
     - schematic
     - met on the schematic
   * - cal_time (Calibration complete after reset release, worst over the LO range, model)
     - at most 5
     - 0.090
     - us
     - tt, 1.5 GHz
     - model
     - met on the schematic
   * - model_agreement (Model and transistor gain agree at fLO 1.5 GHz)
     - at most 0.5
     - 0.10
     - dB
     - tt, 1.5 GHz
     - model and transistors
     - met on the schematic
   * - noise_figure (Noise figure at fLO 1 GHz, model estimate from on-state .noise with harmonic folding)
     - at most 8
     - 2.15
     - dB
     - slow_cold, 1 GHz
     - model
     - met on the schematic (stretch)
   * - iip3 (In-band IIP3, model)
     - at least 0
     - 7.7
     - dBm
     - fast_hot, 1.5 GHz
     - model
     - met on the schematic (stretch)
   * - logic_bench (Self-checking bench around the model, failures)
     - at most 0
     - 0
     -  
     - tt
     - logic
     - met
   * - logic_reset (Reset test in Icarus, unknown outputs after reset)
     - at most 0
     - 0
     -  
     - tt
     - logic
     - met
   * - flow_violations (Stock OpenROAD flow, DRC and routing violations)
     - at most 0
     - 0
     -  
     - tt
     - logic
     - met
   * - flow_slack_slow (Worst setup or hold slack at the slow corner, 5% derate)
     - at least 0
     - 0.236
     - ns
     - tt
     - logic
     - met
   * - flow_slack_fast (Worst setup or hold slack at the fast corner, 5% derate)
     - at least 0
     - 0.075
     - ns
     - tt
     - logic
     - met
   * - gain_mismatch (Gain per path over 1,000 draws of trim, fall-edge and detector mismatch after the search, worst draw, model)
     - at least 3
     - 3.67
     - dB
     - fast_hot, 1.5 GHz
     - model
     - met on the schematic
   * - width_error (Largest width error after the search over 1,000 draws of trim, fall-edge and detector mismatch, model)
     - at most 2
     - 1.38
     - points
     - slow_cold, 1.5 GHz
     - model
     - met on the schematic
   * - trim_clearance (Gap between neighbouring phases at the switch threshold after trim, worst of the mismatch set)
     - at least 0
     - -3.72
     - points
     - slow_cold, 1.5 GHz, sample 9
     - schematic, merged extracted core
     - missed on the schematic
   * - trim_gain (Gain per path after the search, worst of the mismatch set, tone at fLO + 1 MHz, extracted core)
     - at least 3
     - 3.44
     - dB
     - slow_cold, 1.5 GHz, sample 6
     - schematic, merged extracted core
     - met on the schematic
   * - divider_start (Divider started from each of its four latch states, four phases in order)
     - at least 4
     - 4
     -  
     - tt, 1.5 GHz
     - schematic, merged extracted core
     - met on the schematic
   * - divider_level_start (Divider started with both sides of a latch level, four phases in order)
     - at least 4
     - 0
     -  
     - tt, 1.5 GHz
     - schematic, merged extracted core
     - missed on the schematic
   * - divider_clock_ramp_start (Divider started by clk2x ramping up from a rail after power-up, four phases in order)
     - at least 1
     - 1
     -  
     - tt, 1.5 GHz
     - schematic, merged extracted core
     - met on the schematic
   * - agreement_widest_gain (Gain per path on transistors at the widest codes that the model's mismatch draws allow)
     - at least 3
     - 3.29
     - dB
     - fast_hot, 1.5 GHz
     - model and transistors
     - met on the schematic
   * - core_gain (Voltage gain per path of the extracted core and baseband, LO phases from the testbench, fLO 1.5 GHz)
     - at least 3
     - 3.28
     - dB
     - fast_hot, 1.5 GHz
     - extracted layout
     - met

.. end of results

5. Curves
---------

The curves come from ``tools/datasheet_plots.py``, run by ``make
datasheet-plots``. Gain and bandwidth against fLO are the mixer rows of the
sign-off run named in section 4 (0.5 and 1.5 GHz at every corner and 1.0
GHz at tt, no mismatch, extracted core). The widths against code come from
the sweep bench at each corner at 1.5 GHz, with every phase held at each
code (fast_hot from the sign-off run, tt and slow_cold from ``signoff sim``
of the same bench on commit 82c1ae6). The calibration sequence is the trim
bench at tt and 1.5 GHz, run with ``signoff sim`` on the same commit. It
finds codes 13, 10, 12 and 11, and done rises at 117 ns.

.. image:: plots/gain_bandwidth.png

.. image:: plots/width_code.png

.. image:: plots/calibration.png

6. Layout
---------

The core is drawn in Magic from the kit's generators by
``layout/piestack_core.tcl`` and measures 200 um by 84.7 um (16,940 um2).
It is clean in DRC and matches its schematic in LVS in the sign-off run
named in section 4. The picture comes from ``tools/layout_png.py``.

.. image:: piestack_core.png
