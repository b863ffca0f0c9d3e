piestack detector bench: decisions, settling and idle current
* ============================================================================
* block_detector.sp    Detector decisions, settling and idle current
* ============================================================================

.param flo    = 1.5e9
.param tlo    = {1/flo}
.param edge   = {37.5p*flo}
.param lead   = 0.01
.param narrow = 0.23
.param wide   = 0.27
.param tstep  = 52n
.param tcal   = 5n

* ---------------------------------------------------------------- supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ---------------------------------------------------------------- LO phases
* Sawtooth in periods, one per phase, and a width control in periods. Each
* phase is a 50 ohm source with 37.5 ps linear edges (30 ps 10-90%). The
* LO stops at 170 ns for the static current.
vsaw0 saw0 0 pulse(0 1 {0.00*tlo} {tlo-1p} 1p 0 {tlo})
vsaw1 saw1 0 pulse(0 1 {0.25*tlo} {tlo-1p} 1p 0 {tlo})
vsaw2 saw2 0 pulse(0 1 {0.50*tlo} {tlo-1p} 1p 0 {tlo})
vsaw3 saw3 0 pulse(0 1 {0.75*tlo} {tlo-1p} 1p 0 {tlo})

vw0 width0 0 pwl(0 {narrow} {tstep} {narrow} {tstep+1n} {wide})
vw1 width1 0 pwl(0 {wide}   {tstep} {wide}   {tstep+1n} {narrow})
vw2 width2 0 pwl(0 {narrow} {tstep} {narrow} {tstep+1n} {wide})
vw3 width3 0 pwl(0 {wide}   {tstep} {wide}   {tstep+1n} {narrow})

vlo_on lo_on 0 pwl(0 1 170n 1 170.03n 0)
.func rise(s)    {min(max((s-lead)/edge, 0), 1)}
.func fall(s, w) {min(max((lead+edge/2+w-s)/edge+0.5, 0), 1)}
bsrc0 src0 0 v = {vdd}*v(lo_on)*min(rise(v(saw0)), fall(v(saw0), v(width0)))
bsrc1 src1 0 v = {vdd}*v(lo_on)*min(rise(v(saw1)), fall(v(saw1), v(width1)))
bsrc2 src2 0 v = {vdd}*v(lo_on)*min(rise(v(saw2)), fall(v(saw2), v(width2)))
bsrc3 src3 0 v = {vdd}*v(lo_on)*min(rise(v(saw3)), fall(v(saw3), v(width3)))
rsrc0 src0 lo0 50
rsrc1 src1 lo1 50
rsrc2 src2 lo2 50
rsrc3 src3 lo3 50

* ---------------------------------------------------------------- control
* clk_cal at 500 MHz rises at 1 ns + k*2 ns. As in the search, sel moves
* 100 ps after a rising edge, strobe is high for the fourth cycle after it,
* the comparator resolves at the falling edge in that cycle, and dec is read
* just before the next rising edge.
vclk  clk_src 0 pulse(0 {vdd} 1n 30p 30p 0.97n 2n)
rclk  clk_src clk_cal 50

vsel0 sel0_src 0 pwl(0 0 25.1n 0 25.13n {vdd} 33.1n {vdd} 33.13n 0
+                    41.1n 0 41.13n {vdd} 81.1n {vdd} 81.13n 0
+                    89.1n 0 89.13n {vdd} 97.1n {vdd} 97.13n 0
+                    105.1n 0 105.13n {vdd} 113.1n {vdd} 113.13n 0)
vsel1 sel1_src 0 pwl(0 0 33.1n 0 33.13n {vdd} 81.1n {vdd} 81.13n 0
+                    97.1n 0 97.13n {vdd})
rsel0 sel0_src sel0 50
rsel1 sel1_src sel1 50

vstrobe strobe_src 0 pwl(0 0 23.1n 0 23.13n {vdd} 25.1n {vdd} 25.13n 0
+                        31.1n 0 31.13n {vdd} 33.1n {vdd} 33.13n 0
+                        39.1n 0 39.13n {vdd} 41.1n {vdd} 41.13n 0
+                        47.1n 0 47.13n {vdd} 49.1n {vdd} 49.13n 0
+                        87.1n 0 87.13n {vdd} 89.1n {vdd} 89.13n 0
+                        95.1n 0 95.13n {vdd} 97.1n {vdd} 97.13n 0
+                        103.1n 0 103.13n {vdd} 105.1n {vdd} 105.13n 0
+                        111.1n 0 111.13n {vdd} 113.1n {vdd} 113.13n 0)
rstrobe strobe_src strobe 50

ven   en_src 0 pwl(0 {vdd} 145n {vdd} 145.03n 0)
ren   en_src cmp_en 50

* ---------------------------------------------------------------- device
xdut lo0 lo1 lo2 lo3 sel0 sel1 cmp_en strobe clk_cal dec vdd vss piestack_detector
cdec dec 0 5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(dec) v(lo0) v(clk_cal) v(xdut.pulse0) v(xdut.avg0) v(xdut.avg1)
+ v(xdut.ref) v(xdut.sense) v(xdut.ref_div) i(vdd)
tran 20p 200n
meas tran supply find v(vdd) at=1n
let mid = supply/2

* reads before the step expect 0101, after it 1010
meas tran read0a find v(dec) at=24.95n
meas tran read1a find v(dec) at=32.95n
meas tran read2a find v(dec) at=40.95n
meas tran read3a find v(dec) at=48.95n
meas tran read0b find v(dec) at=88.95n
meas tran read1b find v(dec) at=96.95n
meas tran read2b find v(dec) at=104.95n
meas tran read3b find v(dec) at=112.95n
meas tran ref_final avg v(xdut.ref_div) from=138.667n to=140n
let half = ref_final*2
let reads_before = 1000*(read0a gt half) + 100*(read1a gt half) + 10*(read2a gt half) + (read3a gt half)
let reads_after = 1000*(read0b gt half) + 100*(read1b gt half) + 10*(read2b gt half) + (read3b gt half)
print reads_before reads_after

* averager settling 23 ns (first decision) and 31 ns (later decisions)
* after the width step, against 86 ns after it
meas tran avg0_first  avg v(xdut.avg0) from=75n to=76.333n
meas tran avg0_settle avg v(xdut.avg0) from=81.667n to=83n
meas tran avg0_final  avg v(xdut.avg0) from=136.667n to=138n
meas tran avg1_final  avg v(xdut.avg1) from=136.667n to=138n
meas tran avg0_ripple pp  v(xdut.avg0) from=130n to=140n
meas tran sense_mean  avg v(xdut.sense) from=130n to=140n
meas tran ref_mean    avg v(xdut.ref) from=130n to=140n
let point = ref_final*4/100
let first_settle_pts = (avg0_first - avg0_final)/point
let settle_pts = (avg0_settle - avg0_final)/point
let ripple_pts = avg0_ripple/point
let width0_pct = avg0_final/point
let width1_pct = avg1_final/point
let ref_shift_pts = (ref_mean - ref_final)/point
print first_settle_pts settle_pts ripple_pts width0_pct width1_pct ref_shift_pts

* slicer delays on phase 0, 50% crossings
meas tran lo_rise  when v(lo0)=$&mid rise=1 td=120n
meas tran out_rise when v(xdut.pulse0)=$&mid rise=1 td=120n
meas tran lo_fall  when v(lo0)=$&mid fall=1 td=120n
meas tran out_fall when v(xdut.pulse0)=$&mid fall=1 td=120n
let delay_rise_ps = (out_rise - lo_rise)*1e12
let delay_fall_ps = (out_fall - lo_fall)*1e12
let mismatch_ps = delay_fall_ps - delay_rise_ps
print delay_rise_ps delay_fall_ps mismatch_ps

* decision at the clk_cal falling edge at 96 ns, dec falls
meas tran clk_edge when v(clk_cal)=$&mid fall=1 td=95.5n
meas tran dec_edge when v(dec)=$&mid fall=1 td=95.5n
let dec_delay_ps = (dec_edge - clk_edge)*1e12
print dec_delay_ps

* error on the comparator inputs at the decision after sel moved from 23%
* to 27% at 97.1 ns, and one cycle after the move, against the same clock
* phase with sel held
let difference = v(xdut.sense) - v(xdut.ref)
meas tran diff_early find difference at=99.95n
meas tran diff_decide find difference at=103.95n
meas tran diff_late  find difference at=135.95n
let sel_error_early_pts = (diff_early - diff_late)/point
let sel_error_pts = (diff_decide - diff_late)/point
print sel_error_early_pts sel_error_pts

* supply current enabled, disabled with the LO running, and static
meas tran idd_on  avg i(vdd) from=120n to=140n
meas tran idd_lo avg i(vdd) from=150n to=170n
meas tran idd_off avg i(vdd) from=180n to=200n
let idd_on_ua = -idd_on*1e6
let idd_lo_na = -idd_lo*1e9
let idd_off_na = -idd_off*1e9
print idd_on_ua idd_lo_na idd_off_na

.endc

.end
