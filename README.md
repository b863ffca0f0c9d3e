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
opposite baseband nodes, with a tone at fLO + 1 MHz of -30 dBm available.
Gain and bandwidth hold with 0.5 pF on each baseband node and no resistive
load: more capacitance lowers the bandwidth, and a resistive load lowers the
gain. The differential I/Q gain is 6.02 dB higher and is printed beside it as
gain_iq_db. Bandwidth is 1/(2πτ), where τ is the time constant of the I/Q
envelope settling after the tone starts. The 2fLO figure compares the
per-path fundamental with the per-path even mode ((bb0 + bb2) - (bb1 +
bb3))/4 for a tone at 2fLO + 10 MHz, fitted at 10 MHz over a whole cycle.

<!-- results: written by tools/results_tables.py -->

The table gives each row at its worst point in the clean-clone sign-off run of commit 5bfdce4 (.ci/run, 2026-12-22, SIGNOFF OPEN for piestack and SIGNOFF PASS for piestack_core), and a row with no limit at its largest figure. The source 'schematic, merged extracted core' is the schematic blocks around the core's extraction with the fingers of each device merged back into one. That netlist reads the supply power low, so the power row is from the run of make power-extracted of 2026-12-22 on the circuits of commit 2158c3f, on the extraction as drawn, one device per finger; the merged netlist gave 8.98 mW there.

| Row | Limit | Figure | Unit | Worst at | Source | Status |
|---|---|---|---|---|---|---|
| gain | at least 3 | 4.15 | dB | fast_hot, 1.5 GHz | schematic, merged extracted core | met on the schematic |
| gain_lo_range | at least 3 | 4.80 | dB | fast_hot, 0.5 GHz | schematic, merged extracted core | met on the schematic |
| function_typical | at least 3 | 5.02 | dB | tt, 1 GHz | schematic, merged extracted core | met on the schematic |
| bandwidth | at least 14, at most 28 | 15.8 | MHz | slow_cold, 0.5 GHz | schematic, merged extracted core | met on the schematic |
| harmonic_2flo | at least 25 | 29.52 | dB | tt, 0.5 GHz | schematic, merged extracted core | met on the schematic |
| power | at most 12 | 10.02 | mW | tt, 1.5 GHz | schematic, extracted core | met on the schematic |
| trim_accuracy | at most 2 | 1.28 | points | slow_cold, 1.5 GHz, sample 10 | schematic, merged extracted core | met on the schematic |
| trim_untrimmed | no limit | 7.88 | points | slow_cold, 1.5 GHz, sample 6 | schematic, merged extracted core | measured on the schematic (stretch) |
| trim_step | at most 1 | 0.38 | points | fast_hot, 1.5 GHz | schematic, merged extracted core | met on the schematic |
| trim_range | at least 0 | -0.08 | points | slow_cold, 0.5 GHz, sample 7 | schematic, merged extracted core | missed on the schematic |
| calcheck | at least 4 | 4 |  | tt, 1.5 GHz | schematic, merged extracted core | met on the schematic |
| comparator_offset | at most 4 | 3.05 | mV | tt, sigma of 30 samples | schematic | met on the schematic |
| cal_time | at most 5 | 0.090 | us | tt, 1.5 GHz | model | met on the schematic |
| model_agreement | at most 0.5 | 0.10 | dB | tt, 1.5 GHz | model and transistors | met on the schematic |
| noise_figure | at most 8 | 2.15 | dB | slow_cold, 1 GHz | model | met on the schematic (stretch) |
| iip3 | at least 0 | 7.7 | dBm | fast_hot, 1.5 GHz | model | met on the schematic (stretch) |
| logic_bench | at most 0 | 0 |  | tt | logic | met |
| logic_reset | at most 0 | 0 |  | tt | logic | met |
| flow_violations | at most 0 | 0 |  | tt | logic | met |
| flow_slack_slow | at least 0 | 0.236 | ns | tt | logic | met |
| flow_slack_fast | at least 0 | 0.075 | ns | tt | logic | met |
| gain_mismatch | at least 3 | 3.67 | dB | fast_hot, 1.5 GHz | model | met on the schematic |
| width_error | at most 2 | 1.38 | points | slow_cold, 1.5 GHz | model | met on the schematic |
| trim_clearance | at least 0 | -3.72 | points | slow_cold, 1.5 GHz, sample 9 | schematic, merged extracted core | missed on the schematic |
| trim_gain | at least 3 | 3.44 | dB | slow_cold, 1.5 GHz, sample 6 | schematic, merged extracted core | met on the schematic |
| divider_start | at least 4 | 4 |  | tt, 1.5 GHz | schematic, merged extracted core | met on the schematic |
| divider_level_start | at least 4 | 0 |  | tt, 1.5 GHz | schematic, merged extracted core | missed on the schematic |
| divider_clock_ramp_start | at least 1 | 1 |  | tt, 1.5 GHz | schematic, merged extracted core | met on the schematic |
| agreement_widest_gain | at least 3 | 3.29 | dB | fast_hot, 1.5 GHz | model and transistors | met on the schematic |
| core_gain | at least 3 | 3.28 | dB | fast_hot, 1.5 GHz | extracted layout | met |

<!-- end of results -->

## 3. Ports

The top level `piestack` (spice/piestack.spice) has the ports below. In the
benches the search logic drives the trim, select, enable and strobe ports
through 2 kOhm, the output resistance of the sg13g2_buf_1 cells that the
placed logic would drive them with.

| Port | Direction | Level | Description |
|---|---|---|---|
| rf | in | 0 V DC | RF input from a 50 Ω source, DC path through the switches |
| bb0 .. bb3 | out | 0 V DC | Baseband node of each path; gain and bandwidth hold with 0.5 pF on each node and no resistive load |
| clk2x | in | 0 to VDD | Clock at 2fLO (1 to 3 GHz), 50% duty |
| trim0 .. trim15 | in | 0 to VDD | Four 4-bit codes, phase k on trim[4k+3:4k]; code 0 is the widest pulse, 15 the narrowest |
| sel0, sel1 | in | 0 to VDD | Phase routed to the comparator |
| cmp_en | in | 0 to VDD | Enables the slicers and the comparator; low after calibration |
| strobe | in | 0 to VDD | Clocks the comparator in decision cycles only |
| clk_cal | in | 0 to VDD | Calibration clock, 500 MHz |
| dec | out | 0 to VDD | High when the selected pulse is wider than 25% |
| vdd, vss | supply | 1.08 to 1.32 V | Single supply |

The search `piestack_cal` (rtl/piestack_cal.sv) has the ports below. Reset
holds every code at 0 with the detector enabled, so the averagers settle on
the untrimmed widths while it is held.

| Port | Direction | Description |
|---|---|---|
| clk | in | Calibration clock clk_cal, 500 MHz |
| rst_n | in | Active low. Asserted asynchronously and released through a two-flop synchroniser on clk, so it needs no timing relation to clk. Hold it low for at least 30 ns with the LO running |
| dec | in | Comparator decision |
| trim[15:0], sel[1:0], cmp_en, strobe | out | To the analog ports of the same names |
| done | out | High at the 44th rising edge of clk after release when every phase is within range, held until reset |
| cal_error | out | High at the same edge, with done low, when a phase cannot reach 25% within its codes (still wide at code 15, or narrow at code 0), held until reset |

## 4. Calibration

The search runs once after reset is released, with the LO at 1.5 GHz. The
release passes a two-flop synchroniser, and each phase is then compared
once at code 0, on the average that settled under reset, one phase every
second cycle of clk_cal. A phase takes trial bit 3 as soon as its code-0
comparison has fired. The successive approximation then runs from bit 3
down to bit 0, one comparison every second cycle, and the comparator fires
in that cycle alone. A trial bit is kept while the pulse is still wider than
25%, and the phase takes its next trial bit at once, so its averager settles
for 13 ns while the other three phases are compared. After bit 0 each code
is raised by one, so every phase ends at or below 25%.

A phase that still reads wide at code 15, or that reads narrow at code 0
and at every trial, cannot reach 25%. Its code is left at 15 or at 0, and
cal_error rises in place of done. The search ends at the 44th rising edge
of clk_cal after reset release (88 ns at 500 MHz) in both cases, where
cmp_en falls. Hold rst_n low for at least 30 ns with the LO running, so that
the averagers start from the untrimmed widths.

Calibration is always run at fLO 1.5 GHz, where one point of duty is the
shortest time (6.7 ps), and the codes are kept when the LO is retuned. The
trim acts on time, while the untrimmed widening grows a little as the LO
slows, so after a search at 1.5 GHz the widths at 0.5 GHz come out 0.2 to
0.8 point above 25% (the trim-0g5 set at slow_cold). Calibrate again after a change of supply or temperature that moves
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
signoff/pending and the wall time. Four longer runs stay outside CI. The
results of the first three, failures too, are kept in doc/crossings.rst,
and the fourth gives the power row of the results tables. The last two
targets below write the datasheet's curves and tables:

| Target | What it runs |
|---|---|
| `make crossings` | range, divider_start, offset and core_tone once at slow and cold, fast and hot at 1.08 V, and passives against transistors (ss with bcs, ff with wcs) |
| `make trim-0g5` | the trim set at slow_cold, ten samples, with the LO retuned to 0.5 GHz after the search at 1.5 GHz |
| `make two-tone` | one transistor two-tone record at tt and 1.5 GHz, tones at fLO + 3 and + 5 MHz of -20 dBm each over 500 ns, beside the model's IIP3 for the same tones |
| `make power-extracted` | the mixer bench once at tt and 1.5 GHz on the core's extraction as drawn, one device per finger, for the supply power |
| `make datasheet-plots` | the datasheet's curves from the last sign-off run, with the sweep at tt and slow_cold and the trim bench at tt run again |
| `make results RUN_NAME=... POWER_RUN=...` | the results tables of the README and the datasheet from the last sign-off run and the last power-extracted run |

## 6. Simulation cost

The whole circuit has 32 PSP transistors in the drawn core (Magic's 336
fingers merged back into one device for each stage, where the schematic
splits each LO driver stage into two to five parallel instances against
length mismatch), 212 in the phase generator and 105 in the detector. The
merged netlist under-reads the supply power against the extraction that it
is made from: at tt and 1.5 GHz the mixer bench gives 8.98 mW on it
(clean-clone sign-off run of commit 82c1ae6) and 10.02 mW on the extraction
as drawn, one device per finger (`make power-extracted` of 2026-12-22 on
the circuits of commit 2158c3f), so the results tables take the power row
from the latter. The benches drive each output of the logic from its
bridge through 2 kOhm, the output resistance of the kit buffer cell that
the placed logic would drive it with (doc/failures.rst 4.7, 4.9). Every
deck that a row reads runs at ngspice's default reltol of 1e-3 with gear
integration.

The table gives the cost of one run of each bench, one thread a run, with
the time limit that signoff/piestack.toml and signoff/piestack_core.toml
give it. The figures are the wall times of the runs in the clean-clone run
of commit 82c1ae6, where eight runs shared the eight cores, so a run's wall
time is close to its CPU time. The flow runs on two cores. The run of
`make power-extracted` is outside CI and ran alone, and its figure is the
user time that `time` gave.

| Bench | Simulated | CPU-s of one run | Runs in CI | Time limit |
|---|---|---|---|---|
| mixer | 190 ns, 260 ns where the 2fLO row reads it | 322 to 606 (mean 465) | 7 | 80 min |
| trim | 164 ns | 288 to 310 (mean 296) | 10 | 50 min |
| calcheck | 51 ns | 122 | 1, and once more for its fault | 30 min |
| sweep | 16 × 8 ns | 224 | 1 | 30 min |
| range | 2 × 8 ns | 21 to 29 (mean 25) | 20 | 30 min |
| offset | 84 ns | 12 to 21 (mean 14) | 90 | 30 min |
| divider_start | 10 starts of 5 to 8 ns | 40 to 57 | 3 | 30 min |
| model | block runs | 143 to 162 at 1.5 GHz, 39 to 50 at 1.0 GHz | 6, and three more for its fault | 20 min |
| agreement | block runs and a 76 ns tone run, two at fast_hot | 143 to 147, 388 at fast_hot | 3 | 30 min |
| logic | Verilator and Icarus | 6 | 1, and once more for its fault | 30 min |
| flow | stock OpenROAD flow | 102 (wall, two cores) | 1 | 20 min |
| core_tone | 73 ns | 87 to 110 (extracted) | 3, and the layout fault's LVS | 30 min |
| mixer on the extraction as drawn (`make power-extracted`) | 260 ns | 1,959 (run of 2026-12-22) | 0 | 80 min |

Every PSP device costs about the same at each time point, and the matrix
load takes 90% of a run (ngspice's rusage on 50 ns of the trim bench at
tt). The reset and the search take 118 ns of every mixer and trim run. The
clean-clone run took 1,796 s of wall time on eight cores (30 minutes):
about 57 s to build and test, 1,433 s for the rows of piestack, then 306 s
for its three faults, with the core's configuration running beside them.
Against the run of commit da8fc0e (1,645 s), the whole-circuit runs are
about 13% slower, as the mixer runs (mean 465 s against 410 s) show,
and the divider_start bench runs two more starts. The device count of the
whole-circuit runs did not change, so part of the difference is the
machine's. Against the budgets of architecture section 6, every bench's
budget is met except divider_start (146 CPU-seconds in all against 96). The
run is within the 60-minute goal and at the 30-minute aim, and
doc/failures.rst 4.8 gives the cuts made so far. The clean-clone run of
commit 5bfdce4, on the same circuits and with the same figures, took 3,341
s of wall time, with each mixer run taking 724 to 1,260 s and each trim run
576 to 697 s, about twice the times of the table, so a run's cost here
varies with the machine by up to a factor of two. Every time limit still
holds twice the longer of the two times.

## 7. Open items

signoff/pending lists every row that is not met, with its figure and
reason. `.ci/run` prints it. Three measured rows are open, each after three
or more recorded attempts. The trim range is met at 1.5 GHz, but at
0.5 GHz code 15 leaves one phase of one sample just above 25%, because the
step varies widely under mismatch at slow_cold and the widening grows at
low fLO (doc/failures.rst 2.17 and 2.27). At slow_cold under mismatch the
top codes can also leave the narrowest phase with no lo pulse at all (seen
failing at code 15 at 1.5 GHz), because the LO driver of the core passes
only ph pulses above about 12 to 15% there (1.9, 2.27) and the spread of
the step takes the narrowest phase below that. The search never selects
those codes, because it ends at the first code that reads narrow, and a
phase that loses its pulse reads narrow many codes earlier. Neighbouring
phases overlap at the switch threshold after trim, because mismatch along
the trail path skews the falling edges of the four phases (2.19 to 2.23).
Ending every pulse from a shared window cut that skew to 0.35 point rms at fast_hot, but no
variant fitted its ramp delays into a quarter period at slow_cold and
1.5 GHz (2.24 to 2.26). The repair that remains is a falling edge under its
own calibration, with a spacing detector that reuses the averagers and the
comparator, which is not built yet. The divider does not leave a start with both sides
of a latch level while the clock runs (5.1), and the search then raises
cal_error in place of done. A divider with pull-down writers starts from
every state (5.2), but no phase stage tried could end its pulses on that
divider's falling latch nodes at slow_cold (5.3), so the datasheet has the
clock started after the supply.

The model's IIP3 at tt is 26.3 dBm against 8.3 to 9.4 dBm in the
transistor two-tone records of `make two-tone`, so the stretch row iip3
carries a figure that the transistors do not confirm (doc/failures.rst
6.7).

## 8. Documents

The documents below complete this page.

| Document | Contents |
|---|---|
| doc/datasheet.rst | Datasheet: design, ports, trim procedure, characteristics, curves and layout |
| doc/model.rst | Model of the kernel, the duty and skew errors, noise, linearity and the search, with its block runs |
| doc/logic.rst | Search logic: its timing, its model, the self-checking bench, the reset test and the flow |
| doc/design_review.rst | Review findings of the plan, the first circuit and the second landing, their fixes and the runs that cover them |
| doc/failures.rst | Design failures met, with cause and fix, and the attempts at rows still open |
| doc/crossings.rst | Runs beyond the sign-off corners, the trim sweep at slow_cold, the range at fast_hot and the transistor two-tone record |
| layout/README.md | Floorplan, routing and results of the drawn core |
| signoff/piestack.limits.toml, signoff/piestack_core.limits.toml | Locked corners and rows (copies of the specification's lock) |
| signoff/pending | Rows not met and parts not built |

The kernel follows E. Zijlma et al., "Analysis and Design of a Low-Loss
1-10 GHz Capacitive Stacking N-Path Filter/Mixer", IEEE Journal of
Solid-State Circuits, 2024, Sections II to IV.
