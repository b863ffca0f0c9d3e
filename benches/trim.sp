* piestack trim: untrimmed widths under reset, then widths and gain after calibration
* ============================================================================
* trim.sp    Pulse widths, phase spacing and gain around the start-up search
* ============================================================================

.param flo      = 1.5e9
.param fcal     = 1.5e9
.param emf      = 20m
.param treset   = 30n
.param tswitch  = 118n
* After the search the codes move by a step at most, so the envelope is
* read 20 ns after it. A retune moves it far more and needs the mixer's
* 40 ns.
.param settle   = {abs(flo - fcal) < 1 ? 20n : 40n}
.param window   = 25n
.param tstop    = {tswitch + settle + window + 1n}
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

* Tone at fLO + 1 MHz from the start, 20 mV EMF, so the search runs with a
* signal on the switches and the gain of every sample is read after it
brf    rf_src 0 v = emf*sin(2*pi*(flo+1e6)*time)

.save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(vth) v(vdd) v(done) v(cal_error)
+ v(dec) v(xdut.xdetector.sense) v(xdut.xdetector.ref) v(bb0) v(bb1) v(bb2) v(bb3)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)
+ v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15)
.tran 10p {tstop} 0 5p

* Windows: codes are 0 under reset, settled after the search and the retune
.meas tran fcal_hz          param='fcal'
.meas tran emf_v            param='emf'
.meas tran untrimmed_from_s param='treset-20n'
.meas tran untrimmed_to_s   param='treset'
.meas tran trimmed_from_s   param='tswitch+3n'
.meas tran trimmed_to_s     param='tstop-1n'
.meas tran gain_from_s      param='tswitch+settle'
.meas tran gain_to_s        param='tswitch+settle+window'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata trim.dat v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(vth) v(done) v(dec) v(xdut.xdetector.sense) v(xdut.xdetector.ref) v(bb0) v(bb1) v(bb2) v(bb3)
wrdata codes.dat v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15)
.include $ROOT/benches/include/codes.control
quit
.endc

.end
