* ============================================================================
* retuned_clock.spice    Clock at 2fcal during the search, then 2flo
* ============================================================================

* Calibration runs at fLO 1.5 GHz, then the LO under test takes over. The
* two sources are in series and each is idle outside its own interval, so
* neither adds time points to the other's. The first LO edge rises at
* tswitch, right after the last calibration pulse.
vclk_cal clk_src  clk_lo2x pulse(0 {vdd} 0 30p 30p {0.5/(2*fcal)-30p} {1/(2*fcal)}
+                                {floor(2*fcal*tswitch + 0.5)})
vclk_lo  clk_lo2x 0        pulse(0 {vdd} {tswitch} 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
