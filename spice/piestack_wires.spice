* ============================================================================
* piestack_wires.spice    Estimated wire loads between blocks
* ============================================================================

* These stand for routing between the blocks, which is not drawn yet, so
* they are plain capacitors to ground, as an extraction would give them.
* Lengths assume the core in the middle, the phase generator on its LO side
* and the detector beside it, at about 0.2 fF/um for Metal2 to Metal4.

.subckt piestack_wires rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 clk2x vss

* RF feed, 50 um on Metal4 from the input to the core's edge. The tree
* inside the core to the C_R plates is drawn and extracted.
cwire_rf   rf    vss 10f

* Pre-driver outputs, 50 um each to the LO driver inputs
cwire_ph0  ph0   vss 10f
cwire_ph1  ph1   vss 10f
cwire_ph2  ph2   vss 10f
cwire_ph3  ph3   vss 10f

* LO taps to the detector slicers, 100 um each
cwire_lo0  lo0   vss 20f
cwire_lo1  lo1   vss 20f
cwire_lo2  lo2   vss 20f
cwire_lo3  lo3   vss 20f

* Baseband nodes to the C_B array, 100 um each
cwire_bb0  bb0   vss 20f
cwire_bb1  bb1   vss 20f
cwire_bb2  bb2   vss 20f
cwire_bb3  bb3   vss 20f

* Clock input, 100 um
cwire_clk  clk2x vss 20f

.ends piestack_wires
