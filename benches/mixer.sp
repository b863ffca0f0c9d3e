* piestack mixer: reset, self-calibration, then gain, bandwidth and 2fLO response
* ============================================================================
* mixer.sp    Whole circuit, calibration by the logic, then two tones
* ============================================================================

.param flo      = 1.5e9
.param fcal     = 1.5e9
.param emf      = 20m
.param treset   = 30n
.param tswitch  = 118n
.param tone1    = 119n
.param tone2    = 119n
.param settle   = 40n
.param window   = 30n
* The 2fLO row is read at the typical corner alone, the only one at 1.2 V,
* at 0.5 and 1.5 GHz. Those runs fit the even mode over one whole 10 MHz
* cycle, and the others stop after the gain window, 70 ns sooner.
.param evenfit  = {abs(vdd - 1.2) < 1m && abs(flo - 1e9) > 1 ? 1 : 0}
.param tstop    = {evenfit ? tone2 + settle + 101n : tone1 + settle + window + 1n}
.csparam tswitch = {tswitch}

.include $ROOT/spice/piestack.spice
.include $ROOT/spice/piestack_wires.spice
.include $ROOT/benches/include/calibration_logic.spice
.include $ROOT/benches/include/calibrated.spice

xlogic clk_cal rst_n dec
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ sel0 sel1 cmp_en strobe done cal_error vdd 0 calibration_logic

.include $ROOT/benches/include/retuned_clock.spice

* Tones at fLO + 1 MHz and 2fLO + 10 MHz, 20 mV EMF each. They start
* together to keep the run short. I and Q cancel the even mode, and the
* even mode cancels I and Q, so neither tone disturbs the other's figure.
brf      rf_src 0 v = (time >= tone1 ? emf*sin(2*pi*(flo+1e6)*(time-tone1)) : 0)
+                   + (time >= tone2 ? emf*sin(2*pi*(2*flo+10e6)*(time-tone2)) : 0)

.save v(bb0) v(bb1) v(bb2) v(bb3) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
+ i(vdd) v(vth) v(vdd) v(done) v(cal_error) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15)
.tran 10p {tstop} 116n 5p

* Timeline for the figures
.meas tran emf_v    param='emf'
.meas tran tone1_s  param='tone1'
.meas tran tone2_s  param='tone2'
.meas tran settle_s param='settle'
.meas tran window_s param='window'
.meas tran evenfit  param='evenfit'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata mixer.dat v(bb0) v(bb1) v(bb2) v(bb3) v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) i(vdd) v(vth)
.include $ROOT/benches/include/codes.control
quit
.endc

.end
