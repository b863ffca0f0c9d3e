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
 clk2x (2fLO) ─►┌──────────────────────────┐               clk_cal (200 MHz) ─► piestack_cal (SAR)
                │ piestack_phasegen        │◄── trim[15:0] ────────────────────┤   ▲ dec
                │ ÷2, 25% gates, 4 trim    │                                   │ sel[1:0], cmp_en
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

<!-- results: written by tools/readme_results.py -->
<!-- end of results -->

## 3. Ports

The top level `piestack` (spice/piestack.spice) has the ports below. In the
benches the search logic drives the trim, select and enable ports through
sg13g2_buf_1 cells, as the placed logic would.

| Port | Direction | Level | Description |
|---|---|---|---|
| rf | in | 0 V DC | RF input from a 50 Ω source, DC path through the switches |
| bb0 .. bb3 | out | 0 V DC | Baseband node of each path |
| clk2x | in | 0 to VDD | Clock at 2fLO (1 to 3 GHz), 50% duty |
| trim0 .. trim15 | in | 0 to VDD | Four 4-bit codes, phase k on trim[4k+3:4k]; code 0 is the widest pulse, 15 the narrowest |
| sel0, sel1 | in | 0 to VDD | Phase routed to the comparator |
| cmp_en | in | 0 to VDD | Enables the slicers, comparator and divider; low after calibration |
| clk_cal | in | 0 to VDD | Calibration clock, 200 MHz, also the comparator clock |
| dec | out | 0 to VDD | High when the selected pulse is wider than 25% |
| vdd, vss | supply | 1.08 to 1.32 V | Single supply |

The search `piestack_cal` (rtl/piestack_cal.sv) has inputs clk, rst_n and
dec, and outputs trim[15:0], sel[1:0], cmp_en and done. Reset holds every
code at 0 with the detector enabled, so the averagers settle on the untrimmed
widths while reset is held. Reset must be held for at least 100 ns.

## 4. Calibration

The search runs once after reset is released, with the LO at 1.5 GHz. For
bit 3 down to bit 0 it sets the trial bit of all four codes, waits eight
cycles of clk_cal for the averagers, then compares each phase in turn, two
cycles each. A trial bit is kept while the pulse is still wider than 25%.
At the end each code is raised by one, saturating at 15, so every phase ends
at or below 25%. The search takes 70 cycles of clk_cal (350 ns at 200 MHz),
after which cmp_en falls and done rises.

Calibration is always run at fLO 1.5 GHz, where one point of duty is the
shortest time (6.7 ps), and the codes are kept when the LO is retuned. The
trim acts on time, so the same codes hold over the LO range.

## 5. Running it

Two tools are needed beside the PDK, ngspice, Verilator and Python 3 with
numpy, scipy, matplotlib and pytest: GNU make and `signoff`, the sign-off
command installed on the design machines. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the
list in signoff/pending.

Build the logic and run the whole circuit at the typical corner, calibrating
and mixing at fLO 1.5 GHz:

    make
    signoff sim signoff/piestack.toml mixer --corner tt --at flo=1.5e9

Run the tests (measurement tests, then every sign-off configuration, whole):

    make test

`.ci/run` installs the Python packages, builds from source and runs
`make test`, then prints signoff/pending and the wall time.

## 6. Simulation cost

The whole circuit has 281 PSP transistors (core 32, phase generator 148,
detector 101), and the benches add 80 more in the 20 kit buffer cells that
carry the logic's outputs. In the sign-off run of section 2
a mixer run at tt and 1.5 GHz took 1,900 s for 635 ns, about 3.0 CPU-seconds
per simulated ns, with eight single-threaded runs sharing the eight cores. A
trim run at slow_cold took 1,090 s for 500 ns. The whole-circuit decks run at
ngspice's default reltol of 1e-3 with gear integration, which halved the cost
against 1e-4. The offset bench keeps 1e-4.

CI_TIME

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
