piestack detector offset: trip point of the comparator against VDD/4
* ============================================================================
* offset.sp    Detector trip point against a quarter supply
* ============================================================================

.param flo    = 1.5e9
.param tlo    = {1/flo}
.param edge   = {37.5p*flo}
.param lead   = 0.01
.param tcal   = 2n
.param tfire  = {2*tcal}
.param tfirst = {1.5*tcal}
.param span   = 0.02
.param tstart = 4n
.param tramp  = 40n
.csparam tstart = {tstart}
.csparam tramp  = {tramp}
.csparam span   = {span}
.csparam tfire  = {tfire}
.csparam tfirst = {tfirst}

* ---------------------------------------------------------------- supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ---------------------------------------------------------------- LO phase 0
* The 50% width of lo0 ramps from 23% to 27% and back, one point every
* 10 ns, so a trip is resolved to 0.4 point (4.8 mV) at one decision every
* 4 ns. The span also holds the lag of the average and the slicer's own
* widening at slow_cold, which took the last decision of a ramp 2 points
* wide past its end in two samples of 90. Phases 1 to 3 stay low. The
* width lags into the average by about 5 ns, so the trip point is the mean
* of the rising and falling trips.
* The averager of phase 0 starts at the first width, which saves its 20 ns
* of settling from 0 V.
vsaw0 saw0 0 pulse(0 1 0 {tlo-1p} 1p 0 {tlo})
vw0   width0 0 pwl(0 {0.25-span} {tstart} {0.25-span} {tstart+tramp} {0.25+span}
+                  {tstart+2*tramp} {0.25-span})
.func rise(s)    {min(max((s-lead)/edge, 0), 1)}
.func fall(s, w) {min(max((lead+edge/2+w-s)/edge+0.5, 0), 1)}
bsrc0 src0 0 v = {vdd}*min(rise(v(saw0)), fall(v(saw0), v(width0)))
rsrc0 src0 lo0 50
rlo1  lo1 0 50
rlo2  lo2 0 50
rlo3  lo3 0 50

* ---------------------------------------------------------------- control
* The comparator decides at every second falling edge of clk_cal, at
* tfirst + k tfire, as in the search. Firing at every cycle left the
* kickback of one decision on the preamplifier outputs at the next, which
* gave hysteresis and, in one sample, a decision held for 36 ns.
vclk  clk_src 0 pulse({vdd} 0 {tcal/2} 30p 30p {tcal/2-30p} {tcal})
rclk  clk_src clk_cal 50
vstb  stb_src 0 pulse(0 {vdd} {tcal+0.1n} 30p 30p {tcal-30p} {tfire})
rstb  stb_src strobe 50
rsel0 sel0 0 50
rsel1 sel1 0 50
ven   en_src 0 {vdd}
ren   en_src cmp_en 50

* ---------------------------------------------------------------- device
xdut lo0 lo1 lo2 lo3 sel0 sel1 cmp_en strobe clk_cal dec vdd vss piestack_detector
cdec dec 0 5f
.ic v(xdut.xav0.mid)={vdd*(0.25-span)} v(xdut.avg0)={vdd*(0.25-span)}

* ---------------------------------------------------------------- measures
* A trip is placed half a firing period before its deciding edge, in the
* middle of the interval in which the average crossed.
.control
set num_threads=1
save v(dec) v(vdd)
let stop = tstart + 2*tramp
tran 20p $&stop
meas tran supply find v(vdd) at=1n
let mid = supply/2
let turn = tstart + tramp
meas tran t_up when v(dec)=$&mid rise=1 td=$&tstart
meas tran t_down when v(dec)=$&mid fall=1 td=$&turn
let edge_up = tfirst + tfire*(floor((t_up - tfirst)/tfire) - 0.5)
let edge_down = tfirst + tfire*(floor((t_down - tfirst)/tfire) - 0.5)
let width_up = 0.25 - span + 2*span*(edge_up - tstart)/tramp
let width_down = 0.25 + span - 2*span*(edge_down - turn)/tramp
let lag_mv = 1000*supply*(width_up - width_down)/2
let offset_mv = 1000*supply*((width_up + width_down)/2 - 0.25)
print lag_mv offset_mv
.endc

.end
