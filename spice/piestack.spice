* ============================================================================
* piestack.spice    Top level joining the four blocks
* ============================================================================

.subckt piestack rf bb0 bb1 bb2 bb3 clk2x
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ sel0 sel1 cmp_en strobe clk_cal dec vdd vss

* Phase generator
xphasegen clk2x
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ ph0 ph1 ph2 ph3 vdd vss piestack_phasegen

* Switch core and baseband capacitors
xcore rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vdd vss piestack_core
xbaseband bb0 bb1 bb2 bb3 vss piestack_baseband

* Pulse-width detector
xdetector lo0 lo1 lo2 lo3 sel0 sel1 cmp_en strobe clk_cal dec vdd vss piestack_detector

* Estimated wiring between blocks
xwires rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 clk2x vss piestack_wires

.ends piestack
