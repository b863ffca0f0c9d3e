* ============================================================================
* piestack_phasegen.spice    Divide-by-two four-phase LO generator with trim
* ============================================================================

.subckt piestack_phasegen clk2x trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 ph0 ph1 ph2 ph3 vdd vss

* ---------------------------------------------------------------- clock
* clk and clkb each pass two stages from clk2x. The always-on transmission
* gate stands in for the first inverter of the clk path, so neither clock
* lags the other by a stage, and the small cross-coupled pair aligns them.
xmia_n  clkin  clk2x  vss  vss  sg13_lv_nmos w=1.5u  l=0.13u   $ drives one clock stage
xmia_p  clkin  clk2x  vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
xmib_n  clkt   vdd    clk2x vss sg13_lv_nmos w=1.2u  l=0.13u   $ delay matched to the inverter it replaces
xmib_p  clkt   vss    clk2x vdd sg13_lv_pmos w=2.4u  l=0.13u
xmck_n  clk    clkin  vss  vss  sg13_lv_nmos w=4u    l=0.13u   $ eight latch clock gates
xmck_p  clk    clkin  vdd  vdd  sg13_lv_pmos w=8u    l=0.13u
xmcb_n  clkb   clkt   vss  vss  sg13_lv_nmos w=4u    l=0.13u   $ same as the clk driver
xmcb_p  clkb   clkt   vdd  vdd  sg13_lv_pmos w=8u    l=0.13u
xmca_n  clkb   clk    vss  vss  sg13_lv_nmos w=1.3u  l=0.13u   $ a third of the drivers
xmca_p  clkb   clk    vdd  vdd  sg13_lv_pmos w=2.6u  l=0.13u
xmcc_n  clk    clkb   vss  vss  sg13_lv_nmos w=1.3u  l=0.13u
xmcc_p  clk    clkb   vdd  vdd  sg13_lv_pmos w=2.6u  l=0.13u

* ---------------------------------------------------------------- divider, master (open while clk low)
* Clocked inverters write the latch, so the write is driven and a weak
* always-on pair only holds the state. The pair is slightly unequal so that a
* start with both sides at the same level resolves.
xmma_dn ma_n   sb     vss  vss  sg13_lv_nmos w=2u    l=0.13u   $ writes a 15 fF node within a quarter clock at slow_cold
xmma_cn ma     clkb   ma_n vss  sg13_lv_nmos w=2u    l=0.13u
xmma_cp ma     clk    ma_p vdd  sg13_lv_pmos w=4u    l=0.13u
xmma_dp ma_p   sb     vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
xmmb_dn mb_n   sa     vss  vss  sg13_lv_nmos w=2u    l=0.13u
xmmb_cn mb     clkb   mb_n vss  sg13_lv_nmos w=2u    l=0.13u
xmmb_cp mb     clk    mb_p vdd  sg13_lv_pmos w=4u    l=0.13u
xmmb_dp mb_p   sa     vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
xmka_n  ma     mb     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u   $ a sixth of the write stack
xmka_p  ma     mb     vdd  vdd  sg13_lv_pmos w=0.4u  l=0.13u
xmkb_n  mb     ma     vss  vss  sg13_lv_nmos w=0.33u l=0.13u   $ a tenth above its twin, so that equal sides resolve
xmkb_p  mb     ma     vdd  vdd  sg13_lv_pmos w=0.44u  l=0.13u

* ---------------------------------------------------------------- divider, slave (open while clk high)
xmsa_dn sa_n   ma     vss  vss  sg13_lv_nmos w=2u    l=0.13u   $ same as the master
xmsa_cn sa     clk    sa_n vss  sg13_lv_nmos w=2u    l=0.13u
xmsa_cp sa     clkb   sa_p vdd  sg13_lv_pmos w=4u    l=0.13u
xmsa_dp sa_p   ma     vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
xmsb_dn sb_n   mb     vss  vss  sg13_lv_nmos w=2u    l=0.13u
xmsb_cn sb     clk    sb_n vss  sg13_lv_nmos w=2u    l=0.13u
xmsb_cp sb     clkb   sb_p vdd  sg13_lv_pmos w=4u    l=0.13u
xmsb_dp sb_p   mb     vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
xmla_n  sa     sb     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u   $ same as the master pair
xmla_p  sa     sb     vdd  vdd  sg13_lv_pmos w=0.4u  l=0.13u
xmlb_n  sb     sa     vss  vss  sg13_lv_nmos w=0.33u l=0.13u
xmlb_p  sb     sa     vdd  vdd  sg13_lv_pmos w=0.44u  l=0.13u

* ---------------------------------------------------------------- quadrature taps
* Equal taps give every ramp the same sharp input edge. The ramps start on
* falling taps, so each phase edge follows a rising latch node, which a
* clocked PMOS times from clk (master) or clkb (slave).
xmta_n  tma    ma     vss  vss  sg13_lv_nmos w=1u    l=0.13u   $ two ramp inputs, light on the latch
xmta_p  tma    ma     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
xmtb_n  tmb    mb     vss  vss  sg13_lv_nmos w=1u    l=0.13u
xmtb_p  tmb    mb     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
xmtc_n  tsa    sa     vss  vss  sg13_lv_nmos w=1u    l=0.13u
xmtc_p  tsa    sa     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
xmtd_n  tsb    sb     vss  vss  sg13_lv_nmos w=1u    l=0.13u
xmtd_p  tsb    sb     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u

* ---------------------------------------------------------------- phases
* The taps fall in the order tsa, tma, tsb, tmb. Phase k starts a delay
* after the fall of its lead tap and ends after the fall of the next one.
*    lead   trail
xph0 tsa    tma   trim0  trim1  trim2  trim3  ph0 vdd vss piestack_phasegen_phase
xph1 tma    tsb   trim4  trim5  trim6  trim7  ph1 vdd vss piestack_phasegen_phase
xph2 tsb    tmb   trim8  trim9  trim10 trim11 ph2 vdd vss piestack_phasegen_phase
xph3 tmb    tsa   trim12 trim13 trim14 trim15 ph3 vdd vss piestack_phasegen_phase
.ends

* ============================================================================
* one phase: trim ramp, stretch ramp, pulse gate, output

.subckt piestack_phasegen_phase lead trail t0 t1 t2 t3 ph vdd vss

* ---------------------------------------------------------------- trim ramp
* A falling lead starts a fixed current into the ramp node, and each set
* trim bit grounds the wells of its unit capacitors, so every code adds the
* same charge and the same delay. Code 0 leaves them floating (fastest
* ramp, widest pulse).
xmv_n   va     lead   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u   $ empties the node in a quarter period
xmv_p   va     lead   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u   $ charging current, sets the step
xmvc0   vx0    va     vx0  vx0  sg13_lv_pmos w=0.4u  l=0.3u m=1   $ unit capacitor, LSB
xmvc1   vx1    va     vx1  vx1  sg13_lv_pmos w=0.4u  l=0.3u m=2
xmvc2   vx2    va     vx2  vx2  sg13_lv_pmos w=0.4u  l=0.3u m=4
xmvc3   vx3    va     vx3  vx3  sg13_lv_pmos w=0.4u  l=0.3u m=8
xmvs0   vx0    t0     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u m=1   $ unit switch, small against the capacitor
xmvs1   vx1    t1     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u m=2
xmvs2   vx2    t2     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u m=4
xmvs3   vx3    t3     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u m=8

* ---------------------------------------------------------------- stretch ramp
* An exact copy of the trim ramp at a fixed code, so the untrimmed widening
* is a fixed number of trim steps at every corner and frequency.
xmf_n   vb     trail  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u   $ same as the trim ramp
xmf_p   vb     trail  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u
xmfc1   fx1    vb     fx1  fx1  sg13_lv_pmos w=0.4u  l=0.3u m=4   $ fixed code 4, on
xmfc0   fx0    vb     fx0  fx0  sg13_lv_pmos w=0.4u  l=0.3u m=11  $ remaining units, off
xmfs1   fx1    vdd    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u m=4
xmfs0   fx0    vss    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u m=11
* ---------------------------------------------------------------- restoring inverters
* Both ramps meet the same inverter. The lead path has one more, so that the
* pulse gate sees a rising lead and a falling trail.
xmra_n  ra     va     vss  vss  sg13_lv_nmos w=1.5u  l=0.13u  $ part of the ramp capacitance, as in the stretch ramp
xmra_p  ra     va     vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
xmrb_n  rb     vb     vss  vss  sg13_lv_nmos w=1.5u  l=0.13u  $ same as the lead inverter, drives the gate
xmrb_p  rb     vb     vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
xmrd_n  rd     ra     vss  vss  sg13_lv_nmos w=2u    l=0.13u  $ drives the gate
xmrd_p  rd     ra     vdd  vdd  sg13_lv_pmos w=4u    l=0.13u

* ---------------------------------------------------------------- pulse gate and output
* ph is low while rd is high and rb is still high.
xmga_n  ph     rd     gx   vss  sg13_lv_nmos w=6u    l=0.13u  $ LO driver input, about 28 fF, series pair
xmgb_n  gx     rb     vss  vss  sg13_lv_nmos w=6u    l=0.13u
xmga_p  ph     rd     vdd  vdd  sg13_lv_pmos w=5u    l=0.13u  $ rising output ends the pulse
xmgb_p  ph     rb     vdd  vdd  sg13_lv_pmos w=5u    l=0.13u
.ends
