* ============================================================================
* piestack_baseband.spice    Baseband hold capacitors of the four paths
* ============================================================================

.subckt piestack_baseband bb0 bb1 bb2 bb3 vss
xcb0 bb0 vss cap_cmim w=67u l=67u m=1  $ 6.7 pF, pole above 15 MHz at slow_cold and 0.5 GHz
xcb1 bb1 vss cap_cmim w=67u l=67u m=1  $ 6.7 pF, pole above 15 MHz at slow_cold and 0.5 GHz
xcb2 bb2 vss cap_cmim w=67u l=67u m=1  $ 6.7 pF, pole above 15 MHz at slow_cold and 0.5 GHz
xcb3 bb3 vss cap_cmim w=67u l=67u m=1  $ 6.7 pF, pole above 15 MHz at slow_cold and 0.5 GHz
.ends piestack_baseband
