* ============================================================================
* piestack_detector.spice    LO pulse-width detector against a quarter supply
* ============================================================================

* ---------------------------------------------------------------- slicer
* Gated buffer of one LO phase, two stages with equal rise and fall delays,
* so the output width is the 50% width of lo. Delay mismatch scales with the
* total delay, which is why there are only two stages. With en low the
* output rests low.
.subckt piestack_detector_slicer lo en out vdd vss
xmp1  s1  lo  vdd vdd sg13_lv_pmos w=6.7u l=0.13u ng=2 m=1  ; rise and fall delays equal within 1.5 ps over corners
xmp1e s1  en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  ; holds s1 high when disabled
xmn1  s1  lo  n1  vss sg13_lv_nmos w=4u   l=0.13u ng=2 m=1  ; area against delay mismatch
xmn1e n1  en  vss vss sg13_lv_nmos w=8u   l=0.13u ng=2 m=1  ; wide, so the stack costs little

xmp2  out s1  vdd vdd sg13_lv_pmos w=20u  l=0.13u ng=4 m=1  ; about 200 ohm, small beside r1
xmn2  out s1  vss vss sg13_lv_nmos w=8u   l=0.13u ng=2 m=1  ; on-resistance equal to the pmos
.ends piestack_detector_slicer

* ---------------------------------------------------------------- averager
* Two RC sections of 2 ns each, for a search clocked at 500 MHz. r1 stays
* large beside the slicer's output resistance, whose pull-up and pull-down
* mismatch would otherwise shift the average. c2 is about 18 times the
* comparator input, so a change of sel first moves the average by about 5%
* of the difference between the two phases. The slow pole is near 4.6 ns.
.subckt piestack_detector_averager in out vss
xr1 in  mid vss rppd w=1u   l=21u  b=0 m=1    ; 5.5 kohm, tau 2 ns with c1
xc1 mid vss     cap_cmim w=15.5u l=15.5u m=1  ; 0.36 pF
xr2 mid out vss rppd w=1u   l=35u  b=0 m=1    ; 9.1 kohm, tau 2 ns with c2
xc2 out vss     cap_cmim w=12u l=12u m=1      ; 0.22 pF, 18 times the comparator input
.ends piestack_detector_averager

* ---------------------------------------------------------------- comparator
* Static PMOS pair ahead of the StrongARM. Its input devices never leave
* saturation, so the latch's kickback barely reaches the averagers.
.subckt piestack_detector_preamp inp inn en outp outn vdd vss
xmbu pbias en    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  ; turns the tail off when disabled
xmb  pbias pbias vdd  vdd sg13_lv_pmos w=2u   l=1u    ng=1 m=1  ; mirror reference
xrb  pbias nbias vss  rppd w=0.5u l=52u b=0 m=1                 ; 27 kohm, about 20 uA
xmbs nbias en    vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1 m=1  ; bias off when disabled
xmt  tail  pbias vdd  vdd sg13_lv_pmos w=2u   l=1u    ng=1 m=1  ; 20 uA tail
xm1  outn  inp   tail vdd sg13_lv_pmos w=8u   l=0.5u  ng=4 m=1  ; area for offset sigma near 1.5 mV
xm2  outp  inn   tail vdd sg13_lv_pmos w=8u   l=0.5u  ng=4 m=1  ; matched to xm1
xr1  outn  vss   vss  rppd w=1u l=173u b=0 m=1                  ; 45 kohm, gain near 5
xr2  outp  vss   vss  rppd w=1u l=173u b=0 m=1                  ; matched to xr1
.ends piestack_detector_preamp

* PMOS-input StrongARM. Evaluates while clkb is low, resets both outputs low.
.subckt piestack_detector_strongarm inp inn clkb outp outn vdd vss
xmt  tail clkb vdd  vdd sg13_lv_pmos w=4u  l=0.13u ng=2 m=1  ; tail switch
xm1  xp   inp  tail vdd sg13_lv_pmos w=4u  l=0.25u ng=2 m=1  ; offset divided by the preamp gain
xm2  xn   inn  tail vdd sg13_lv_pmos w=4u  l=0.25u ng=2 m=1  ; matched to xm1
xm3  outn outp xp   vdd sg13_lv_pmos w=2u  l=0.13u ng=1 m=1  ; regeneration
xm4  outp outn xn   vdd sg13_lv_pmos w=2u  l=0.13u ng=1 m=1  ; regeneration
xm5  outn outp vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1 m=1  ; regeneration
xm6  outp outn vss  vss sg13_lv_nmos w=1u  l=0.13u ng=1 m=1  ; regeneration
xmr1 xp   clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; reset
xmr2 xn   clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; reset
xmr3 outn clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; reset
xmr4 outp clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; reset
.ends piestack_detector_strongarm

* ---------------------------------------------------------------- gates
.subckt piestack_detector_inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  ; logic drive
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; logic drive
.ends piestack_detector_inv

.subckt piestack_detector_nor2 a b y vdd vss
xmpa na  a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  ; series pull-up
xmpb y   b na  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  ; series pull-up
xmna y   a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; logic drive
xmnb y   b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; logic drive
.ends piestack_detector_nor2

.subckt piestack_detector_nor3 a b c y vdd vss
xmpa na  a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  ; series pull-up
xmpb nb  b na  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  ; series pull-up
xmpc y   c nb  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  ; series pull-up
xmna y   a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; logic drive
xmnb y   b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; logic drive
xmnc y   c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; logic drive
.ends piestack_detector_nor3

.subckt piestack_detector_nand3 a b c y vdd vss
xmpa y  a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; drives the comparator clock buffer
xmpb y  b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; drives the comparator clock buffer
xmpc y  c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1  ; drives the comparator clock buffer
xmna y  a na  vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; series pull-down, three high
xmnb na b nb  vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; series pull-down, three high
xmnc nb c vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; series pull-down, three high
.ends piestack_detector_nand3

* ============================================================================
.subckt piestack_detector lo0 lo1 lo2 lo3 sel0 sel1 cmp_en strobe clk_cal dec vdd vss

* enable
xenb  cmp_en en_b vdd vss piestack_detector_inv
xen   en_b   en   vdd vss piestack_detector_inv

* slicers
xsl0 lo0 en pulse0 vdd vss piestack_detector_slicer
xsl1 lo1 en pulse1 vdd vss piestack_detector_slicer
xsl2 lo2 en pulse2 vdd vss piestack_detector_slicer
xsl3 lo3 en pulse3 vdd vss piestack_detector_slicer

* averagers
xav0 pulse0 avg0 vss piestack_detector_averager
xav1 pulse1 avg1 vss piestack_detector_averager
xav2 pulse2 avg2 vss piestack_detector_averager
xav3 pulse3 avg3 vss piestack_detector_averager

* select decode
xs0b sel0 sel0_b vdd vss piestack_detector_inv
xs1b sel1 sel1_b vdd vss piestack_detector_inv
xg0  sel1   sel0   en_b gate0 vdd vss piestack_detector_nor3
xg1  sel1   sel0_b en_b gate1 vdd vss piestack_detector_nor3
xg2  sel1_b sel0   en_b gate2 vdd vss piestack_detector_nor3
xg3  sel1_b sel0_b en_b gate3 vdd vss piestack_detector_nor3

* mux
xmx0 avg0 gate0 sense vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; small charge injection, settles the preamp gate in 0.1 ns
xmx1 avg1 gate1 sense vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; as xmx0
xmx2 avg2 gate2 sense vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; as xmx0
xmx3 avg3 gate3 sense vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; as xmx0

* reference
* Divider with the Thevenin resistance of r1, followed by a copy of the
* averager and of a mux switch, so kickback settles alike on both inputs.
* The top pmos has three times the on-resistance of the bottom nmos to keep
* the ratio exact.
xpdt div_top en_b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1  ; about 90 ohm, 3x xndb
xrd1 div_top d1      vss rppd w=2u l=56u b=0 m=1  ; 7.35 kohm unit, area for matching
xrd2 d1      d2      vss rppd w=2u l=56u b=0 m=1  ; unit
xrd3 d2      ref_div vss rppd w=2u l=56u b=0 m=1  ; unit
xrd4 ref_div div_bot vss rppd w=2u l=56u b=0 m=1  ; unit
xndb div_bot en      vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1  ; about 30 ohm
xcr1 ref_div vss         cap_cmim w=15.5u l=15.5u m=1  ; as c1
xrr2 ref_div ref_avg vss rppd w=1u l=35u b=0 m=1      ; as r2
xcr2 ref_avg vss         cap_cmim w=12u l=12u m=1   ; as c2
xmxr ref_avg en  ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; dummy of the mux switch
xmd1 ref_avg vss ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; dummies of the three off switches
xmd2 ref_avg vss ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; as xmd1
xmd3 ref_avg vss ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  ; as xmd1

* comparator clock
* The comparator evaluates in the low half of clk_cal while strobe is high.
* strobe moves just after a rising edge, while clk_cal is high, so the gated
* clock has no runt pulse.
xckb clk_cal clk_cal_b vdd vss piestack_detector_inv
xck  clk_cal_b strobe en clkb_n vdd vss piestack_detector_nand3
xck1 clkb_n clk_d vdd vss piestack_detector_inv
xck2 clk_d  clkb  vdd vss piestack_detector_inv

* comparator, up when the pulse average is above the reference
xpre sense ref en amp_p amp_n vdd vss piestack_detector_preamp
xcmp amp_p amp_n clkb up down vdd vss piestack_detector_strongarm

* decision latch
xq  down q_b q vdd vss piestack_detector_nor2
xqb up   q   q_b vdd vss piestack_detector_nor2
xout q_b dec vdd vss piestack_detector_inv

.ends piestack_detector
