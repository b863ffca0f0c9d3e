* ============================================================================
* piestack_phasegen.spice  --  divide-by-two four-phase LO generator with trim
* ============================================================================

.subckt piestack_phasegen clk2x trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 ph0 ph1 ph2 ph3 vdd vss

* ---------------------------------------------------------------- clock input
xmin_n  clkin  clk2x  vss  vss  sg13_lv_nmos w=4u    l=0.13u   $ about 30 fF, 1.5 ps on the 50 ohm source
xmin_p  clkin  clk2x  vdd  vdd  sg13_lv_pmos w=8u    l=0.13u   $ twice the NMOS, threshold near mid-supply
xmck_n  clk    clkin  vss  vss  sg13_lv_nmos w=8u    l=0.13u   $ pass gates, keeper switches and clkb
xmck_p  clk    clkin  vdd  vdd  sg13_lv_pmos w=16u   l=0.13u
xmcb_n  clkb   clk    vss  vss  sg13_lv_nmos w=4u    l=0.13u   $ lighter load than clk
xmcb_p  clkb   clk    vdd  vdd  sg13_lv_pmos w=8u    l=0.13u
xmca_n  clkb   clk    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u   $ cross-coupled pair pulls clk and clkb together
xmca_p  clkb   clk    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u   $ a tenth of the drivers, aligns without slowing
xmcc_n  clk    clkb   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u
xmcc_p  clk    clkb   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u

* ---------------------------------------------------------------- divider, master latch (open while clk low)
* Both sides are written at once and the keeper is switched off meanwhile.
* In hold the keeper resolves any state, including both sides equal, which
* the pass gates alone would carry round the loop forever.
xmma_n  sob    clkb   ma   vss  sg13_lv_nmos w=1u    l=0.13u   $ writes the latch node within a quarter clock
xmma_p  sob    clk    ma   vdd  sg13_lv_pmos w=1.5u  l=0.13u   $ passes the high level
xmmb_n  soa    clkb   mb   vss  sg13_lv_nmos w=1u    l=0.13u
xmmb_p  soa    clk    mb   vdd  sg13_lv_pmos w=1.5u  l=0.13u
xmka_n  ma     mb     mf   vss  sg13_lv_nmos w=0.5u  l=0.13u   $ weak side of the keeper
xmka_p  ma     mb     mh   vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmkb_n  mb     ma     mf   vss  sg13_lv_nmos w=1.5u  l=0.13u   $ three times its twin, so equal sides resolve
xmkb_p  mb     ma     mh   vdd  sg13_lv_pmos w=2u    l=0.13u
xmkf    mf     clk    vss  vss  sg13_lv_nmos w=1.5u  l=0.13u   $ keeper switch, on only in hold
xmkh    mh     clkb   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u   $ keeper switch, on only in hold
xmoa_n  moa    ma     vss  vss  sg13_lv_nmos w=1.5u  l=0.13u   $ two delay stages, one pass gate, one NAND
xmoa_p  moa    ma     vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
xmob_n  mob    mb     vss  vss  sg13_lv_nmos w=1.5u  l=0.13u
xmob_p  mob    mb     vdd  vdd  sg13_lv_pmos w=3u    l=0.13u

* ---------------------------------------------------------------- divider, slave latch (open while clk high)
xmsa_n  moa    clk    sa   vss  sg13_lv_nmos w=1u    l=0.13u   $ same pass gate as the master
xmsa_p  moa    clkb   sa   vdd  sg13_lv_pmos w=1.5u  l=0.13u
xmsb_n  mob    clk    sb   vss  sg13_lv_nmos w=1u    l=0.13u
xmsb_p  mob    clkb   sb   vdd  sg13_lv_pmos w=1.5u  l=0.13u
xmla_n  sa     sb     sf   vss  sg13_lv_nmos w=0.5u  l=0.13u   $ weak side of the keeper
xmla_p  sa     sb     sh   vdd  sg13_lv_pmos w=0.6u  l=0.13u
xmlb_n  sb     sa     sf   vss  sg13_lv_nmos w=1.5u  l=0.13u   $ three times its twin, so equal sides resolve
xmlb_p  sb     sa     sh   vdd  sg13_lv_pmos w=2u    l=0.13u
xmlf    sf     clkb   vss  vss  sg13_lv_nmos w=1.5u  l=0.13u   $ keeper switch, on only in hold
xmlh    sh     clk    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u   $ keeper switch, on only in hold
xmsoa_n soa    sa     vss  vss  sg13_lv_nmos w=1.5u  l=0.13u   $ same load as moa
xmsoa_p soa    sa     vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
xmsob_n sob    sb     vss  vss  sg13_lv_nmos w=1.5u  l=0.13u
xmsob_p sob    sb     vdd  vdd  sg13_lv_pmos w=3u    l=0.13u

* ---------------------------------------------------------------- phases
* soa leads moa by a quarter LO period. Phase k is lead AND trail, and its
* trim cell takes the complement of lead.
*    lead_n trail
xph0 sob    mob   trim0  trim1  trim2  trim3  ph0 vdd vss piestack_phasegen_phase
xph1 mob    soa   trim4  trim5  trim6  trim7  ph1 vdd vss piestack_phasegen_phase
xph2 soa    moa   trim8  trim9  trim10 trim11 ph2 vdd vss piestack_phasegen_phase
xph3 moa    sob   trim12 trim13 trim14 trim15 ph3 vdd vss piestack_phasegen_phase
.ends

* ============================================================================
* one phase: trim delay cell, trailing-edge stretch, pulse gate, pre-driver

.subckt piestack_phasegen_phase lead_n trail t0 t1 t2 t3 ph vdd vss

* ---------------------------------------------------------------- trim delay cell
* The rising edge of lead goes through the code-dependent pull-up and its
* falling edge goes at full speed. Both delay stages act on half-period
* signals ahead of the gate, so even the slowest code at the slow corner
* never meets the opposite edge. Every leg is the unit device, and the
* base leg is 32 units so that the largest step stays within 1.5 times the
* mean.
xmv_n   lead    lead_n  vss  vss  sg13_lv_nmos w=1.5u  l=0.13u   $ discharges in a half period
xmv_s   vx      lead_n  vdd  vdd  sg13_lv_pmos w=3u    l=0.13u   $ small drop at 47 units of leg current
xmlbase lead    vss     vx   vdd  sg13_lv_pmos w=0.15u l=0.5u m=32  $ base leg
xmleg0  lead    t0      vx   vdd  sg13_lv_pmos w=0.15u l=0.5u m=1   $ LSB
xmleg1  lead    t1      vx   vdd  sg13_lv_pmos w=0.15u l=0.5u m=2
xmleg2  lead    t2      vx   vdd  sg13_lv_pmos w=0.15u l=0.5u m=4
xmleg3  lead    t3      vx   vdd  sg13_lv_pmos w=0.15u l=0.5u m=8
xmcv    vdd     lead    vdd  vdd  sg13_lv_pmos w=3u    l=1u     $ about 36 fF, sets the time scale

* ---------------------------------------------------------------- trailing-edge stretch
* The falling edge of trail is held back by a copy of the trim cell with a
* fixed leg count, so the pulse starts wider than 25% and the trim only
* narrows it.
xmf_n   trail_n trail   vss  vss  sg13_lv_nmos w=1.5u  l=0.13u   $ same as xmv_n
xmf_s   fx      trail   vdd  vdd  sg13_lv_pmos w=3u    l=0.13u   $ same as xmv_s
xmlfix  trail_n vss     fx   vdd  sg13_lv_pmos w=0.15u l=0.5u m=44  $ unit leg, close to the code 0 strength
xmcf    vdd     trail_n vdd  vdd  sg13_lv_pmos w=2.3u  l=1u     $ about 28 fF, sets the untrimmed widening
xmfi_n  trail_d trail_n vss  vss  sg13_lv_nmos w=1u    l=0.13u   $ restores the slow ramp, drives one NAND input
xmfi_p  trail_d trail_n vdd  vdd  sg13_lv_pmos w=2u    l=0.13u

* ---------------------------------------------------------------- pulse gate
xmga_n  gate_n  lead    gx   vss  sg13_lv_nmos w=1.2u  l=0.13u   $ series pair, leading input on top
xmgb_n  gx      trail_d vss  vss  sg13_lv_nmos w=1.2u  l=0.13u
xmga_p  gate_n  lead    vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ rising output ends the pulse, parallel pair
xmgb_p  gate_n  trail_d vdd  vdd  sg13_lv_pmos w=0.8u  l=0.13u

* ---------------------------------------------------------------- pre-driver
xmo1_n  ph_n    gate_n  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u   $ taper of about three into the output stage
xmo1_p  ph_n    gate_n  vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u
xmo2_n  ph      ph_n    vss  vss  sg13_lv_nmos w=1.5u  l=0.13u   $ 15 fF load, edges near 30 ps
xmo2_p  ph      ph_n    vdd  vdd  sg13_lv_pmos w=3u    l=0.13u
.ends
