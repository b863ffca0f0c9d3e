# piestack_core layout

## 1. Floorplan

The core is drawn by `layout/piestack_core.tcl` in Magic from the kit's
sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators, with the schematic's
devices, finger counts and port order. `make layout` writes
build/layout/piestack_core.gds, and `make layout-png` draws
doc/piestack_core.png from it with tools/layout_png.py.

![piestack_core](../doc/piestack_core.png)

The block is 200 um wide and 84.7 um high (16,940 um2). Four columns of
50 um hold paths 0, 2, 1 and 3 from left to right. Each column has its C_R
on top, the transfer and grounding switches side by side under it, and the
LO drivers share one row of NMOS and one row of PMOS along the bottom edge.
Paths 2 and 3 are mirror images of paths 0 and 1, so the four paths are
drawn alike. Every device has its own guard ring, tied by stubs to the vss
or vdd rail.

## 2. Routing

Each net is routed as below.

| Net | Route |
|---|---|
| rf | Metal5 tree over the C_R bottom plates: a 2 um stub, 25 um to the pair centre, 5 um up and 50 um to the port, the same for all four |
| lo_k | Driver output stem at the midpoint of its two switch gates, Metal4 track, equal Metal3 drops to both gate pads |
| n_k | Metal2 strap over the five inner diffusions of both switches, Metal3 riser and stacked vias to TopMetal1 on the C_R top plate |
| bb_k | Metal2 strap over the six even diffusions of the transfer switch, both ends included |
| vss, vdd | Metal1 rails under the driver rows and under the switch row, joined at both ends on Metal2 |

The wiring capacitance below is the total of each net in the extraction by
`signoff extract signoff/piestack_core.toml piestack_core`.

| Net | Wiring (fF) |
|---|---|
| rf | 97.2 |
| n0 .. n3 | 26.6 |
| lo0 .. lo3 | 47.2 to 47.3 |
| bb0 .. bb3 | 8.4 |
| ph0 .. ph3 | 10.1 |

## 3. Results

The gain per path below comes from the core_tone bench at fLO 1.5 GHz, with
the four phases driven by the testbench through 50 ohm and the baseband
loaded by piestack_baseband and 0.5 pF. Each run simulates 73 ns. The
extracted figures are from `signoff run signoff/piestack_core.toml`, the
schematic ones from `signoff sim signoff/piestack_core.toml core_tone
--schematic` with the same deck.

| Corner | Extracted (dB) | Schematic (dB) | Analysis s, extracted | Analysis s, schematic |
|---|---|---|---|---|
| tt | 3.84 | 4.06 | 61 | 16 |
| slow_cold | 4.32 | 4.49 | 49 | 13 |
| fast_hot | 3.28 | 3.51 | 61 | 15 |

The limit is 3.0 dB at every corner. DRC and LVS are clean in the same
sign-off run. The analysis times are ngspice's own, with two runs sharing
the machine at a time. The extracted netlist has one device for every
finger (340 against 76 instances in the schematic), which sets its cost.
