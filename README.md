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

The tables below come from the sign-off run of commit e91304f (.ci/run on a clean clone, 2026-12-20, SIGNOFF OPEN). Every figure is from the schematic with estimated wire loads (the core is not drawn yet, and there is no model yet). The first table gives each row of the specification at its worst point. A row marked not measured has no figure, because some of its runs gave none or its bench is not built yet, and signoff/pending says which.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain per path, 50 ohm source EMF to baseband, fLO 1.5 GHz, extracted core | at least 3 | 4.2624 | dB | fast_hot flo=1500000000.0 | 4.2624 | 5.5182 | met on the schematic |
| Voltage gain per path at the low end of the LO range, fLO 0.5 GHz | at least 3 | 3.3258 | dB | slow_cold flo=500000000.0 | 3.3258 | 4.7834 | met on the schematic |
| Whole circuit calibrates itself and mixes at fLO 1.0 GHz | at least 3 | 4.5557 | dB | tt flo=1000000000.0 | 4.5557 | 4.5557 | met on the schematic |
| Baseband -3 dB bandwidth, from the I/Q envelope time constant | at least 14, at most 28 | 10.75 | MHz | slow_cold flo=1500000000.0 | 10.75 | 24.674 | missed on the schematic |
| Response at 2fLO below the fundamental | at least 25 | 29.651 | dB | tt flo=500000000.0 | 29.651 | 33.133 | met on the schematic |
| Supply power at fLO 1.5 GHz after calibration | at most 12 | 6.9322 | mW | tt flo=1500000000.0 | 6.9322 | 6.9322 | met on the schematic |
| Every LO pulse width within 25% +-2 points after trim, worst phase | at most 2 |  | points |  |  |  | not measured |
| Untrimmed pulse-width error, worst phase, printed | no limit |  | points |  |  |  | not measured (stretch) |
| Largest trim step at fLO 1.5 GHz | at most 1 | 0.31341 | points | fast_hot flo=1500000000.0 | 0.31341 | 0.31341 | met on the schematic |
| Trim range minus untrimmed spread, worst phase | at least 0 |  | points |  |  |  | not measured |
| Short typical run, one comparator decision per phase, decisions right | at least 4 | 4 |  | tt flo=1500000000.0 | 4 | 4 | met on the schematic |
| Detector comparator input offset sigma, untrimmed, schematic mismatch | at most 4 | 2.9362 | mV | slow_cold, sigma of 30 samples | 2.6488 | 2.9362 | met on the schematic |
| Calibration complete after reset release, worst over the LO range, model | at most 5 |  | us |  |  |  | not measured |
| Model and transistor gain agree at fLO 1.5 GHz | at most 0.5 |  | dB |  |  |  | not measured |
| Noise figure at fLO 1 GHz, model estimate from on-state .noise with harmonic folding | at most 8 |  | dB |  |  |  | not measured (stretch) |
| In-band IIP3, model | at least 0 |  | dBm |  |  |  | not measured (stretch) |
| Self-checking bench around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow, DRC and routing violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Gap between neighbouring phases at the switch threshold after trim, worst of the mismatch set | at least 0 |  | points |  |  |  | not measured |

The next table gives every value of that run by row and point.

| Row | Point | Value | Unit | Netlist |
|---|---|---|---|---|
| gain | tt flo=1500000000.0 | 4.776 | dB | schematic |
| gain | slow_cold flo=1500000000.0 | 5.518 | dB | schematic |
| gain | fast_hot flo=1500000000.0 | 4.262 | dB | schematic |
| gain_lo_range | tt flo=500000000.0 | 4.783 | dB | schematic |
| gain_lo_range | slow_cold flo=500000000.0 | 3.326 | dB | schematic |
| gain_lo_range | fast_hot flo=500000000.0 | 4.764 | dB | schematic |
| function_typical | tt flo=1000000000.0 | 4.556 | dB | schematic |
| bandwidth | tt flo=500000000.0 | 17.42 | MHz | schematic |
| bandwidth | tt flo=1500000000.0 | 20.19 | MHz | schematic |
| bandwidth | slow_cold flo=500000000.0 | 17.89 | MHz | schematic |
| bandwidth | slow_cold flo=1500000000.0 | 10.75 | MHz | schematic |
| bandwidth | fast_hot flo=500000000.0 | 18.72 | MHz | schematic |
| bandwidth | fast_hot flo=1500000000.0 | 24.67 | MHz | schematic |
| harmonic_2flo | tt flo=500000000.0 | 29.65 | dB | schematic |
| harmonic_2flo | tt flo=1500000000.0 | 33.13 | dB | schematic |
| power | tt flo=1500000000.0 | 6.932 | mW | schematic |
| trim_step | fast_hot flo=1500000000.0 | 0.3134 | points | schematic |
| calcheck | tt flo=1500000000.0 | 4 |  | schematic |
| comparator_offset | tt, sigma of 30 samples | 2.649 | mV | schematic |
| comparator_offset | slow_cold, sigma of 30 samples | 2.936 | mV | schematic |
| comparator_offset | fast_hot, sigma of 30 samples | 2.919 | mV | schematic |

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
trial bit 3, and the averagers settle for eleven cycles of clk_cal. The
phases are then compared in turn. Each comparison follows a wait of three
cycles after sel moves, and the comparator fires in that cycle alone. A
trial bit is kept while the pulse is still wider than 25%, and the phase
takes its next trial bit at once, so its averager settles while the other
three phases are compared. After bit 0 each code is raised by one,
saturating at 15, so every phase ends at or below 25%. The search takes 73
cycles of clk_cal (146 ns at 500 MHz) from reset release, after which cmp_en
falls and done rises.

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

The whole circuit has 281 PSP transistors (core 32, phase generator 148,
detector 101), and the benches add 80 more in the 20 kit buffer cells that
carry the logic's outputs. In the sign-off run of section 2 a mixer run at
tt and 1.5 GHz took 1,792 s for 635 ns, about 2.8 CPU-seconds per simulated
ns, with eight single-threaded runs sharing the eight cores. A trim run at
slow_cold took 1,182 s for 500 ns. The whole-circuit decks run at ngspice's
default reltol of 1e-3 with gear integration, which halved the cost against
1e-4. The offset bench keeps 1e-4.

That CI run took 4,014 s of wall time on 8 cores (67 minutes), of which the
sign-off of the rows took 3,966 s. This is over the 45-minute aim. The windows
were shortened first: the two mixer tones start together, the offset ramp
spans 3.2 points from 40 ns, and the range bench holds codes 0 and 15 only.
The seven whole-circuit mixer runs and the ten trim samples, each of which
must run the 350 ns search, take most of the time.

## 7. Open items

signoff/pending lists every row that is not met, with its figure and reason,
and every part of the specification that is not built yet. `.ci/run` prints
it. The main open fault is the phase generator at slow_cold, where the trim
step is several points, which costs the bandwidth and trim accuracy rows
there (doc/failures.rst, item 2.6). The model, the agreement bench, the logic
bench, its reset test and flow, the core layout and the four planted faults
are not built yet.

## 8. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings of the plan, their fixes and the runs that cover them |
| doc/failures.rst | Design failures met, with cause and fix |
| signoff/piestack.limits.toml | Locked corners and rows (copy of the specification's lock) |
| signoff/pending | Rows not met and parts not built |

The kernel follows E. Zijlma et al., "Analysis and Design of a Low-Loss
1-10 GHz Capacitive Stacking N-Path Filter/Mixer", IEEE Journal of
Solid-State Circuits, 2024, Sections II to IV.
