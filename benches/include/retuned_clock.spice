* ============================================================================
* retuned_clock.spice    Clock at 2fcal during the search, then 2flo
* ============================================================================

* Calibration runs at fLO 1.5 GHz, then the LO under test takes over.
* Both sources start a rising edge at tswitch, so the change is clean.
vclk_cal clk_cal2x 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*fcal)-30p} {1/(2*fcal)})
vclk_lo  clk_lo2x  0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p}  {1/(2*flo)})
bclk     clk_src   0 v = time < tswitch ? v(clk_cal2x) : v(clk_lo2x)
