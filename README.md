# piestack

piestack is a four-path capacitive-stacking N-path mixer for the front end of
a wideband software-defined radio receiver in IHP SG13G2. It gives passive
voltage gain from a 50 ohm source to baseband over a 0.5 to 1.5 GHz LO, from a
single 1.08 to 1.32 V supply, and trims its own LO pulse widths at start-up.

Each path stacks a small C_R in series with a larger C_B, so C_B sets the
baseband pole while the RF node sees little parasitic capacitance (Zijlma et
al., "Analysis and Design of a Low-Loss 1-10 GHz Capacitive Stacking N-Path
Filter/Mixer", Section II). A clock at 2fLO is divided into four 25% phases.
At start-up a successive-approximation search in SystemVerilog narrows each
phase with a 4-bit trim, comparing the average of a buffered copy of its LO
with a quarter of the supply.

## 1. Block diagram

```
 clk2x (2fLO) ─►┌──────────────────────────┐               clk_cal (500 MHz) ─► piestack_cal (SAR)
                │ piestack_phasegen        │◄── trim[15:0] ────────────────────┤   ▲ dec
                │ ÷2, 25% gates, 4 trim    │                                   │ sel[1:0], cmp_en, strobe
                │ delay cells, pre-drivers │                                   ▼   │
                └────────┬─────────────────┘               ┌──────────────────────────────────┐
                         │ ph0..ph3                        │ piestack_detector                │
                         ▼                                 │ 4 matched slicers, 4 RC averagers│
 rf ─[50 Ω]─► ┌──────────────────────────┐  lo0..lo3 ────►│ 4:1 mux, rppd VDD/4 divider      │
              │ piestack_core            │                │ PMOS StrongARM, NOR SR latch     │
              │ 4 LO drivers, 8 switches │                └──────────────────────────────────┘
              │ 4 C_R                    │── bb0..bb3 ──► piestack_baseband (4 C_B) ──► outputs
              └──────────────────────────┘
```

## 2. Results

Gain is per path, from the EMF of the 50 Ω source to the halved difference of
opposite baseband nodes, with a tone at fLO + 1 MHz of -30 dBm available. The
differential I/Q gain is 6.02 dB higher and is printed beside it as
gain_iq_db. Bandwidth is 1/(2πτ), where τ is the time constant of the I/Q
envelope settling after the tone starts. The 2fLO figure compares the
per-path fundamental with the per-path even mode ((bb0 + bb2) - (bb1 +
bb3))/4 for a tone at 2fLO + 10 MHz, fitted at 10 MHz over a whole cycle.

<!-- results: written by tools/readme_results.py -->

The tables below come from the clean-clone sign-off run of commit e1bf560 (.ci/run, 2026-12-21, SIGNOFF OPEN for piestack and SIGNOFF PASS for piestack_core). In the piestack configuration every whole-circuit bench simulates the extracted core (with its fingers merged), although its table reads schematic because the other blocks are schematics. The Netlist column says whether a figure comes from the schematic or the extracted layout. The core is drawn and extracted, the other blocks are schematics with estimated wire loads between them, and there is no model yet. The first tables give each row of the specification at its worst point, one table for each configuration. A row marked not measured has no figure, because some of its runs gave none or its bench is not built yet, and signoff/pending says which.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain per path, 50 ohm source EMF to baseband, fLO 1.5 GHz, extracted core | at least 3 | 4.2049 | dB | fast_hot flo=1500000000.0 | 4.2049 | 4.7776 | met on the schematic |
| Voltage gain per path at the low end of the LO range, fLO 0.5 GHz | at least 3 | 4.8303 | dB | fast_hot flo=500000000.0 | 4.8303 | 5.0232 | met on the schematic |
| Whole circuit calibrates itself and mixes at fLO 1.0 GHz | at least 3 | 4.8112 | dB | tt flo=1000000000.0 | 4.8112 | 4.8112 | met on the schematic |
| Baseband -3 dB bandwidth, from the I/Q envelope time constant | at least 14, at most 28 | 15.851 | MHz | slow_cold flo=500000000.0 | 15.851 | 23.624 | met on the schematic |
| Response at 2fLO below the fundamental | at least 25 | 29.488 | dB | tt flo=500000000.0 | 29.488 | 33.301 | met on the schematic |
| Supply power at fLO 1.5 GHz after calibration | at most 12 | 8.7694 | mW | tt flo=1500000000.0 | 8.7694 | 8.7694 | met on the schematic |
| Every LO pulse width within 25% +-2 points after trim, worst phase | at most 2 | 1.1992 | points | slow_cold flo=1500000000.0 sample 6 | 0.19751 | 1.1992 | met on the schematic |
| Untrimmed pulse-width error, worst phase, printed | no limit | 2.7426 | points | slow_cold flo=1500000000.0 sample 1 | 2.7426 | 5.7356 | measured on the schematic (stretch) |
| Largest trim step at fLO 1.5 GHz | at most 1 | 0.30124 | points | fast_hot flo=1500000000.0 | 0.30124 | 0.30124 | met on the schematic |
| Trim range minus untrimmed spread, worst phase | at least 0 | -0.22056 | points | slow_cold flo=1500000000.0 sample 6 | -0.22056 | 4.8964 | missed on the schematic |
| Short typical run, one comparator decision per phase, decisions right | at least 4 | 4 |  | tt flo=1500000000.0 | 4 | 4 | met on the schematic |
| Detector comparator input offset sigma, untrimmed, schematic mismatch | at most 4 | 3.0488 | mV | tt, sigma of 30 samples | 2.5316 | 3.0488 | met on the schematic |
| Calibration complete after reset release, worst over the LO range, model | at most 5 |  | us |  |  |  | not measured |
| Model and transistor gain agree at fLO 1.5 GHz | at most 0.5 |  | dB |  |  |  | not measured |
| Noise figure at fLO 1 GHz, model estimate from on-state .noise with harmonic folding | at most 8 |  | dB |  |  |  | not measured (stretch) |
| In-band IIP3, model | at least 0 |  | dBm |  |  |  | not measured (stretch) |
| Self-checking bench around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow, DRC and routing violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Gap between neighbouring phases at the switch threshold after trim, worst of the mismatch set | at least 0 | -3.3446 | points | slow_cold flo=1500000000.0 sample 6 | -3.3446 | -1.3416 | missed on the schematic |
| Divider started from each of its four latch states, four phases in order | at least 4 | 4 |  | tt flo=1500000000.0 | 4 | 4 | met on the schematic |
| Divider started with both sides of a latch level, four phases in order | at least 4 | 0 |  | tt flo=1500000000.0 | 0 | 4 | missed on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain per path of the extracted core and baseband, LO phases from the testbench, fLO 1.5 GHz | at least 3 | 3.3812 | dB | fast_hot flo=1500000000.0 | 3.3812 | 4.7745 | met |

The next table gives every value of that run by row and point.

| Row | Point | Value | Unit | Netlist |
|---|---|---|---|---|
| gain | tt flo=1500000000.0 | 4.666 | dB | schematic |
| gain | slow_cold flo=1500000000.0 | 4.778 | dB | schematic |
| gain | fast_hot flo=1500000000.0 | 4.205 | dB | schematic |
| gain_lo_range | tt flo=500000000.0 | 4.854 | dB | schematic |
| gain_lo_range | slow_cold flo=500000000.0 | 5.023 | dB | schematic |
| gain_lo_range | fast_hot flo=500000000.0 | 4.83 | dB | schematic |
| function_typical | tt flo=1000000000.0 | 4.811 | dB | schematic |
| bandwidth | tt flo=500000000.0 | 17.58 | MHz | schematic |
| bandwidth | tt flo=1500000000.0 | 20.25 | MHz | schematic |
| bandwidth | slow_cold flo=500000000.0 | 15.85 | MHz | schematic |
| bandwidth | slow_cold flo=1500000000.0 | 17.58 | MHz | schematic |
| bandwidth | fast_hot flo=500000000.0 | 18.86 | MHz | schematic |
| bandwidth | fast_hot flo=1500000000.0 | 23.62 | MHz | schematic |
| harmonic_2flo | tt flo=500000000.0 | 29.49 | dB | schematic |
| harmonic_2flo | tt flo=1500000000.0 | 33.3 | dB | schematic |
| power | tt flo=1500000000.0 | 8.769 | mW | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 1 | 0.6842 | points | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 2 | 0.8179 | points | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 3 | 0.797 | points | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 4 | 0.7274 | points | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 5 | 0.8271 | points | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 6 | 1.199 | points | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 7 | 0.6553 | points | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 8 | 0.1975 | points | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 9 | 0.7771 | points | schematic |
| trim_accuracy | slow_cold flo=1500000000.0 sample 10 | 0.8536 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 1 | 2.743 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 2 | 3.922 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 3 | 4.615 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 4 | 3.836 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 5 | 3.576 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 6 | 5.736 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 7 | 5.329 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 8 | 4.018 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 9 | 3.472 | points | schematic |
| trim_untrimmed | slow_cold flo=1500000000.0 sample 10 | 4.404 | points | schematic |
| trim_step | fast_hot flo=1500000000.0 | 0.3012 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 1 | 0.9366 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 2 | 0.7648 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 3 | 0.202 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 4 | 0.5644 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 5 | 0.5499 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 6 | -0.0178 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 7 | -0.0592 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 8 | 0.5406 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 9 | 0.7087 | points | schematic |
| trim_range | slow_cold flo=500000000.0 sample 10 | 0.3924 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 1 | 4.896 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 2 | 2.959 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 3 | 1.847 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 4 | 3.316 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 5 | 2.935 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 6 | -0.2206 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 7 | 0.8305 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 8 | 2.833 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 9 | 3.786 | points | schematic |
| trim_range | slow_cold flo=1500000000.0 sample 10 | 2.744 | points | schematic |
| calcheck | tt flo=1500000000.0 | 4 |  | schematic |
| comparator_offset | tt, sigma of 30 samples | 3.049 | mV | schematic |
| comparator_offset | slow_cold, sigma of 30 samples | 2.944 | mV | schematic |
| comparator_offset | fast_hot, sigma of 30 samples | 2.532 | mV | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 1 | -1.394 | points | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 2 | -2.094 | points | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 3 | -2.008 | points | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 4 | -2.47 | points | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 5 | -1.342 | points | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 6 | -3.345 | points | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 7 | -1.892 | points | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 8 | -2.468 | points | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 9 | -3.23 | points | schematic |
| trim_clearance | slow_cold flo=1500000000.0 sample 10 | -2.372 | points | schematic |
| divider_start | tt flo=1500000000.0 | 4 |  | schematic |
| divider_start | slow_cold flo=1500000000.0 | 4 |  | schematic |
| divider_start | fast_hot flo=1500000000.0 | 4 |  | schematic |
| divider_level_start | tt flo=1500000000.0 | 0 |  | schematic |
| divider_level_start | slow_cold flo=1500000000.0 | 1 |  | schematic |
| divider_level_start | fast_hot flo=1500000000.0 | 4 |  | schematic |
| core_gain | tt flo=1500000000.0 | 4.254 | dB | layout |
| core_gain | slow_cold flo=1500000000.0 | 4.774 | dB | layout |
| core_gain | fast_hot flo=1500000000.0 | 3.381 | dB | layout |

<!-- end of results -->

## 3. Ports

The top level `piestack` (spice/piestack.spice) has the ports below. In the
benches the search logic drives the trim, select, enable and strobe ports
through sg13g2_buf_1 cells, as the placed logic would.

| Port | Direction | Level | Description |
|---|---|---|---|
| rf | in | 0 V DC | RF input from a 50 Ω source, DC path through the switches |
| bb0 .. bb3 | out | 0 V DC | Baseband node of each path |
| clk2x | in | 0 to VDD | Clock at 2fLO (1 to 3 GHz), 50% duty |
| trim0 .. trim15 | in | 0 to VDD | Four 4-bit codes, phase k on trim[4k+3:4k]; code 0 is the widest pulse, 15 the narrowest |
| sel0, sel1 | in | 0 to VDD | Phase routed to the comparator |
| cmp_en | in | 0 to VDD | Enables the slicers and the comparator; low after calibration |
| strobe | in | 0 to VDD | Clocks the comparator in decision cycles only |
| clk_cal | in | 0 to VDD | Calibration clock, 500 MHz |
| dec | out | 0 to VDD | High when the selected pulse is wider than 25% |
| vdd, vss | supply | 1.08 to 1.32 V | Single supply |

The search `piestack_cal` (rtl/piestack_cal.sv) has inputs clk, rst_n and
dec, and outputs trim[15:0], sel[1:0], cmp_en, strobe and done. Reset is
asynchronous and active low, and holds every code at 0 with the detector
enabled, so the averagers settle on the untrimmed widths while reset is held.
Reset must be held for at least 30 ns.

## 4. Calibration

The search runs once after reset is released, with the LO at 1.5 GHz. It is
a successive approximation from bit 3 down to bit 0. Every phase first takes
trial bit 3, and the averagers settle for eight cycles of clk_cal. The
phases are then compared in turn, one every second cycle. Each comparison
falls in the cycle after sel moves, and the comparator fires in that cycle
alone. A trial bit is kept while the pulse is still wider than 25%, and the
phase takes its next trial bit at once, so its averager settles for 13 ns
while the other three phases are compared. After bit 0 each code is raised
by one, saturating at 15, so every phase ends at or below 25%. The search
takes 40 cycles of clk_cal (80 ns at 500 MHz) from reset release, after
which cmp_en falls and done rises. Hold rst_n low for at least 30 ns with
the LO running, so that the averagers start from the untrimmed widths.

Calibration is always run at fLO 1.5 GHz, where one point of duty is the
shortest time (6.7 ps), and the codes are kept when the LO is retuned. The
trim and the untrimmed widening act on time, so the same codes hold over the
LO range. Calibrate again after a change of supply or temperature that moves
the widths by more than a step.

## 5. Running it

Beside the PDK, ngspice, Verilator, Magic, KLayout, GNU make and Python 3,
the project needs `signoff`, the sign-off command installed on the design
machines. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failure is on the list in signoff/pending.

Both commands below install the Python packages of requirements.txt, build
the logic for d_cosim and draw the core first. The first runs the whole
circuit at the typical corner, calibrating and mixing at fLO 1.5 GHz:

    make typical

The second is the test command. It runs the measurement tests, then every
sign-off configuration in signoff/, whole:

    make test

`.ci/run` builds from source and runs `make test`, then prints
signoff/pending and the wall time. Two longer sweeps stay outside CI, and
their results, failures too, are kept in doc/crossings.rst:

| Target | What it runs |
|---|---|
| `make crossings` | range, divider_start, offset and core_tone once at slow and cold, fast and hot at 1.08 V, and passives against transistors (ss with bcs, ff with wcs) |
| `make trim-0g5` | the trim set at slow_cold, ten samples, with the LO retuned to 0.5 GHz after the search at 1.5 GHz |

## 6. Simulation cost

The whole circuit has 32 PSP transistors in the drawn core (Magic's 324
fingers merged back into the schematic's devices), 212 in the phase
generator and 105 in the detector. The benches drive each output of the
logic from its bridge through 2 kOhm, the output resistance of the kit
buffer cell that the placed logic would drive it with (doc/failures.rst
4.7, 4.9). Every deck that a row reads runs at ngspice's
default reltol of 1e-3 with gear integration.

The table gives the cost of one run of each bench, one thread a run, with
the time limit that signoff/piestack.toml and signoff/piestack_core.toml
give it. The figures are the wall times of the runs in the clean-clone run
of commit e1bf560, where eight runs shared the eight cores, so a run's wall
time is close to its CPU time.

| Bench | Simulated | CPU-s of one run | Runs in CI | Time limit |
|---|---|---|---|---|
| mixer | 254 ns | 1,132 to 1,808 (mean 1,441) | 7 | 80 min |
| trim | 124 ns | 498 to 690 (mean 541) | 10 | 40 min |
| calcheck | 48 ns | 224 | 1, and once more for its fault (222) | 30 min |
| sweep | 16 × 8 ns | 480 | 1 | 30 min |
| range | 2 × 8 ns | 46 to 66 (mean 55) | 20 | 30 min |
| offset | 84 ns | 20 to 34 (mean 27) | 90 | 30 min |
| divider_start | 8 × 5 ns | 64 to 82 | 3 | 30 min |
| core_tone | 73 ns | 223 to 266 (extracted) | 3, and the layout fault's LVS | 30 min |

Every PSP device costs about the same at each time point, and the matrix
load takes 90% of a run (ngspice's rusage on 50 ns of the trim bench at
tt). The reset and the search take 111 ns of every mixer and trim run.
Against the budgets of architecture section 6, trim (850 CPU-seconds),
calcheck (450) and the mean offset run (30) are met, while the mixer
(1,200), sweep (400), range (1,100 in all), divider_start (60 in all) and
core_tone (150) budgets are missed. The clean-clone run took 2,870 s of
wall time on eight cores (48 minutes): about 90 s to build and test, 2,560
s for the rows of piestack, whose runs add up to 19,975 s, then 222 s for
its fault, with the core's configuration running beside them. That is
within CI's 120-minute limit and the 50-minute goal, and doc/failures.rst
4.8 gives the cuts that got it there.

## 7. Open items

signoff/pending lists every row that is not met, with its figure and
reason, and every part of the specification that is not built yet.
`.ci/run` prints it. Three measured rows are open, each after three
recorded attempts. The trim range at slow_cold misses in one or two of ten
samples, because the LO driver of the core needs a wide ph pulse there
(doc/failures.rst 2.14, 2.17 and 2.23). Neighbouring phases overlap at the
switch threshold after trim, because mismatch along the trail path skews
the falling edges of the four phases by about 1.9 points rms (2.19 to
2.23). The divider does not leave a start with both sides of a latch level
while the clock runs (5.1). The model, the agreement bench, the logic bench with its reset test
and flow, and the circuit fault that moves a figure of the model and the
logic fault are not built yet.

## 8. Documents

The documents below complete this page.

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings of the plan and of the first circuit, their fixes and the runs that cover them |
| doc/failures.rst | Design failures met, with cause and fix, and the attempts at rows still open |
| doc/crossings.rst | Runs beyond the sign-off corners, the trim sweep at slow_cold and the range at fast_hot |
| layout/README.md | Floorplan, routing and results of the drawn core |
| signoff/piestack.limits.toml, signoff/piestack_core.limits.toml | Locked corners and rows (copies of the specification's lock) |
| signoff/pending | Rows not met and parts not built |

The kernel follows E. Zijlma et al., "Analysis and Design of a Low-Loss
1-10 GHz Capacitive Stacking N-Path Filter/Mixer", IEEE Journal of
Solid-State Circuits, 2024, Sections II to IV.
