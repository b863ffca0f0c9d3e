* piestack calcheck: bit-3 round of the search against held codes 0, 15, 0, 15
* ============================================================================
* calcheck.sp    One comparator decision per phase on known widths
* ============================================================================

.param flo      = 1.5e9
* The held codes drive the phase generator from the start, so the
* averagers settle from 0 V during a 10 ns reset. The code-0 round that
* follows is not read. The first bit-3 decision (34 ns) comes more than
* seven slow time constants after the start, and the last is read at 49 ns.
.param treset   = 10n
.param tstop    = 51n

.include $ROOT/spice/piestack.spice
.include $ROOT/spice/piestack_wires.spice
.include $ROOT/benches/include/calibration_logic.spice
.include $ROOT/benches/include/calibrated.spice

vclk   clk_src 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
vrf    rf_src  0 0

* Phases 0 and 2 held wide at code 0, phases 1 and 3 narrow at code 15
vwide   wide   0 0
vnarrow narrow 0 {vdd}
vt0  trim0  wide   0
vt1  trim1  wide   0
vt2  trim2  wide   0
vt3  trim3  wide   0
vt4  trim4  narrow 0
vt5  trim5  narrow 0
vt6  trim6  narrow 0
vt7  trim7  narrow 0
vt8  trim8  wide   0
vt9  trim9  wide   0
vt10 trim10 wide   0
vt11 trim11 wide   0
vt12 trim12 narrow 0
vt13 trim13 narrow 0
vt14 trim14 narrow 0
vt15 trim15 narrow 0

* The logic's own codes go nowhere but the probes
xlogic clk_cal rst_n dec
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 ltrim7
+ ltrim8 ltrim9 ltrim10 ltrim11 ltrim12 ltrim13 ltrim14 ltrim15
+ sel0 sel1 cmp_en strobe done cal_error vdd 0 calibration_logic

.save v(ltrim3) v(ltrim7) v(ltrim11) v(ltrim15) v(vdd) v(dec) v(sel0) v(sel1)
.tran 10p {tstop} 0 5p

.control
set num_threads=1
run

* Bit 3 after its round, 1 where the phase was wide
let last = length(time) - 1
let half = v(vdd)[last] / 2
let kept0 = v(ltrim3)[last] gt half
let kept1 = v(ltrim7)[last] gt half
let kept2 = v(ltrim11)[last] gt half
let kept3 = v(ltrim15)[last] gt half
let correct = kept0 + (1 - kept1) + kept2 + (1 - kept3)
echo "kept0 = $&kept0"
echo "kept1 = $&kept1"
echo "kept2 = $&kept2"
echo "kept3 = $&kept3"
echo "decisions_correct = $&correct"
quit
.endc

.end
