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

* ---------------------------------------------------------------- divider
xdivider clk clkb ma mb sa sb vdd vss piestack_phasegen_divider

* ---------------------------------------------------------------- quadrature taps
* Each tap buffers the opposite latch node, so the taps keep their order
* (tsa, tma, tsb, tmb falling) and each phase edge follows a falling latch
* node, which a clocked NMOS times from clkb (master) or clk (slave). The
* first inverter stays light on the latch, the second drives two ramp switches.
xmua_n  uma    mb     vss  vss  sg13_lv_nmos w=1u    l=0.13u   $ latch load as a single tap inverter
xmua_p  uma    mb     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
xmta_n  tma    uma    vss  vss  sg13_lv_nmos w=2u    l=0.13u   $ two ramp switches, light on the 1u stage ahead
xmta_p  tma    uma    vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
xmub_n  umb    ma     vss  vss  sg13_lv_nmos w=1u    l=0.13u
xmub_p  umb    ma     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
xmtb_n  tmb    umb    vss  vss  sg13_lv_nmos w=2u    l=0.13u
xmtb_p  tmb    umb    vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
xmuc_n  usa    sb     vss  vss  sg13_lv_nmos w=1u    l=0.13u
xmuc_p  usa    sb     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
xmtc_n  tsa    usa    vss  vss  sg13_lv_nmos w=2u    l=0.13u
xmtc_p  tsa    usa    vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
xmud_n  usb    sa     vss  vss  sg13_lv_nmos w=1u    l=0.13u
xmud_p  usb    sa     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
xmtd_n  tsb    usb    vss  vss  sg13_lv_nmos w=2u    l=0.13u
xmtd_p  tsb    usb    vdd  vdd  sg13_lv_pmos w=4u    l=0.13u

* ---------------------------------------------------------------- phases
* The taps fall in the order tsa, tma, tsb, tmb. Phase k starts a delay
* after the fall of its lead tap and ends after the fall of the next one,
* which each phase takes as the rise of the opposite tap.
*    lead   rising trail
xph0 tsa    tmb   trim0  trim1  trim2  trim3  ph0 vdd vss piestack_phasegen_phase
xph1 tma    tsa   trim4  trim5  trim6  trim7  ph1 vdd vss piestack_phasegen_phase
xph2 tsb    tma   trim8  trim9  trim10 trim11 ph2 vdd vss piestack_phasegen_phase
xph3 tmb    tsb   trim12 trim13 trim14 trim15 ph3 vdd vss piestack_phasegen_phase
.ends

* ============================================================================
* divide-by-two, master and slave latches

.subckt piestack_phasegen_divider clk clkb ma mb sa sb vdd vss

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
.ends

* ============================================================================
* one phase: trim ramp, stretch ramp, pulse gate, output

.subckt piestack_phasegen_phase lead trail t0 t1 t2 t3 ph vdd vss

* ---------------------------------------------------------------- trim ramp
* A falling lead charges va through the resistor. Each set trim bit grounds
* the source and drain of its NMOS gate capacitors, so every code adds the
* same load and the same delay. At fast_hot the ramp passes further above
* the unit threshold before the inverter trips, so the units grow there and
* offset part of the faster charging.
* A clear bit ties its units to vdd, where no channel can form. Left
* floating, they drifted at fast_hot and some stayed partly on.
xmv_n   va     lead   vss  vss  sg13_lv_nmos w=3u    l=0.13u        $ empties 15 larger units well inside half a period
xmv_p   vp     lead   vdd  vdd  sg13_lv_pmos w=4u    l=0.13u        $ below the resistor at every corner
xrv     vp     va     vss  rppd w=1u    l=2.4u  b=0 m=1             $ 0.75 kohm at slow_cold, area for matching
xcv0    vx0    va     vx0  vss  sg13_lv_nmos w=0.5u  l=0.5u m=1    $ 0.65 point a step at slow_cold, code 15 stays above 15%
xcv1    vx1    va     vx1  vss  sg13_lv_nmos w=0.5u  l=0.5u m=2
xcv2    vx2    va     vx2  vss  sg13_lv_nmos w=0.5u  l=0.5u m=4
xcv3    vx3    va     vx3  vss  sg13_lv_nmos w=0.5u  l=0.5u m=8
xmvs0   vx0    t0     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u m=1    $ settles a unit in a few ps
xmvs1   vx1    t1     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u m=2
xmvs2   vx2    t2     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u m=4
xmvs3   vx3    t3     vss  vss  sg13_lv_nmos w=0.5u  l=0.13u m=8
xmvh0   vx0    t0     vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u m=1    $ only holds a level
xmvh1   vx1    t1     vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u m=2
xmvh2   vx2    t2     vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u m=4
xmvh3   vx3    t3     vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u m=8

* ---------------------------------------------------------------- stretch ramp
* An exact copy of the trim ramp at a fixed code, so the untrimmed widening
* is a fixed number of trim steps at every corner and frequency. trail is
* the rising opposite tap, and the inverter ahead of the ramp stands for the
* third lead stage, so both paths pass five stages.
xmx_n   tx     trail  vss  vss  sg13_lv_nmos w=2u    l=0.13u        $ drives one ramp switch pair
xmx_p   tx     trail  vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
xmf_n   vb     tx     vss  vss  sg13_lv_nmos w=3u    l=0.13u
xmf_p   vq     tx     vdd  vdd  sg13_lv_pmos w=4u    l=0.13u
xrf     vq     vb     vss  rppd w=1u    l=2.4u  b=0 m=1
xcf1    fx1    vb     fx1  vss  sg13_lv_nmos w=0.5u  l=0.5u m=2    $ fixed code 2, on
xcf0    fx0    vb     fx0  vss  sg13_lv_nmos w=0.5u  l=0.5u m=13   $ remaining units, off
xmfs1   fx1    vdd    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u m=2
xmfs0   fx0    vss    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u m=13
xmfh1   fx1    vdd    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u m=2
xmfh0   fx0    vss    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u m=13

* ---------------------------------------------------------------- ramp inverters
* Both ramps see the same light inverter, because a heavy load on a slow
* ramp makes the delay grow faster than the code. It trips a little below
* vdd/2. A lower trip point left the units at the edge of inversion at
* slow_cold, where threshold mismatch changed the step.
xmra_n  ra     va     vss  vss  sg13_lv_nmos w=2u    l=0.13u        $ trip point near 0.45 vdd
xmra_p  ra     va     vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u        $ resets ra before the next pulse
xmrb_n  rb     vb     vss  vss  sg13_lv_nmos w=2u    l=0.13u
xmrb_p  rb     vb     vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u
xmrd_n  rd     ra     vss  vss  sg13_lv_nmos w=3u    l=0.13u        $ restores the edge
xmrd_p  rd     ra     vdd  vdd  sg13_lv_pmos w=6u    l=0.13u
xmrc_n  rc     rb     vss  vss  sg13_lv_nmos w=3u    l=0.13u        $ same as rd
xmrc_p  rc     rb     vdd  vdd  sg13_lv_pmos w=6u    l=0.13u
xmre_n  re     rd     vss  vss  sg13_lv_nmos w=3u    l=0.13u        $ same as rd
xmre_p  re     rd     vdd  vdd  sg13_lv_pmos w=6u    l=0.13u

* ---------------------------------------------------------------- pulse gate and output
* gx is high while re is low and rc is still low. Lead and trail meet only
* here, because at slow_cold every stage that carries the pulse narrows it.
* The lead input sits on the PMOS next to gx, because it arrives last.
xmga_p  gx     re     gm   vdd  sg13_lv_pmos w=14u   l=0.13u        $ series pair, rise near the fall
xmgb_p  gm     rc     vdd  vdd  sg13_lv_pmos w=14u   l=0.13u
xmga_n  gx     re     vss  vss  sg13_lv_nmos w=5u    l=0.13u
xmgb_n  gx     rc     vss  vss  sg13_lv_nmos w=5u    l=0.13u
xmo_n   ph     gx     vss  vss  sg13_lv_nmos w=6u    l=0.13u        $ LO driver input and wire, about 38 fF
xmo_p   ph     gx     vdd  vdd  sg13_lv_pmos w=12u   l=0.13u
.ends
