* ============================================================================
* piestack_core.spice    Four-path stacking switch array with LO drivers
* ============================================================================

* ---------------------------------------------------------------- LO driver
* Stages are split into parallel instances of two or more fingers, because
* the kit draws one length error per instance and the falling edges must
* keep their spacing under mismatch. Smaller pieces slowed lo at slow_cold.
.subckt piestack_lo_driver ph lo vdd vss

* input stage, about 44 fF on ph at slow_cold
xmp1a s1 ph  vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4  m=1  $ fanout 2 keeps s1 fast for 15% pulses
xmp1b s1 ph  vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4  m=1  $ second half of 20 um
xmn1a s1 ph  vss vss sg13_lv_nmos w=4u  l=0.13u ng=2  m=1  $ P/N 2.5 for equal edges
xmn1b s1 ph  vss vss sg13_lv_nmos w=4u  l=0.13u ng=2  m=1  $ second half of 8 um

* middle stage
xmp2a s2 s1  vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2  m=1  $ fifth of 40 um, fanout 2 to the last stage
xmp2b s2 s1  vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2  m=1  $ fifth of 40 um
xmp2c s2 s1  vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2  m=1  $ fifth of 40 um
xmp2d s2 s1  vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2  m=1  $ fifth of 40 um
xmp2e s2 s1  vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=2  m=1  $ fifth of 40 um
xmn2a s2 s1  vss vss sg13_lv_nmos w=6u  l=0.13u ng=2  m=1  $ 18 um, more gave a wider lo at fast_hot
xmn2b s2 s1  vss vss sg13_lv_nmos w=6u  l=0.13u ng=2  m=1  $ third of 18 um
xmn2c s2 s1  vss vss sg13_lv_nmos w=6u  l=0.13u ng=2  m=1  $ third of 18 um

* output stage
* A larger last stage gave slower edges in simulation, because its own drain
* and input load grow faster than the drive, so the taper ends near 1.5.
xmp3a lo s2  vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12 m=1  $ rise 34 ps at slow_cold into two gates
xmp3b lo s2  vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12 m=1  $ second half of 72 um
xmn3a lo s2  vss vss sg13_lv_nmos w=15u l=0.13u ng=6  m=1  $ fall 33 ps at slow_cold into two gates
xmn3b lo s2  vss vss sg13_lv_nmos w=15u l=0.13u ng=6  m=1  $ second half of 30 um

.ends piestack_lo_driver

* ---------------------------------------------------------------- core
.subckt piestack_core rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vdd vss

* LO drivers
xdrv0 ph0 lo0 vdd vss piestack_lo_driver
xdrv1 ph1 lo1 vdd vss piestack_lo_driver
xdrv2 ph2 lo2 vdd vss piestack_lo_driver
xdrv3 ph3 lo3 vdd vss piestack_lo_driver

* stacking capacitors
* The top plate is placed on n_k because the MIM bottom plate carries the
* larger substrate parasitic, which costs far less gain on the rf node.
xcr0  n0 rf cap_cmim w=44u l=44u m=1  $ 2.9 pF, clears the sampling region at 0.5 GHz
xcr1  n1 rf cap_cmim w=44u l=44u m=1  $ 2.9 pF, clears the sampling region at 0.5 GHz
xcr2  n2 rf cap_cmim w=44u l=44u m=1  $ 2.9 pF, clears the sampling region at 0.5 GHz
xcr3  n3 rf cap_cmim w=44u l=44u m=1  $ 2.9 pF, clears the sampling region at 0.5 GHz

* grounding switches
* Drains go on n_k, because an even finger count gives the drain the smaller
* diffusion and the bottom-plate capacitance costs gain directly.
xmg0  n0 lo0 vss vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1  $ 0.3 dB more gain than 36 um, R_on only moves the pole
xmg1  n1 lo1 vss vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1  $ 0.3 dB more gain than 36 um, R_on only moves the pole
xmg2  n2 lo2 vss vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1  $ 0.3 dB more gain than 36 um, R_on only moves the pole
xmg3  n3 lo3 vss vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1  $ 0.3 dB more gain than 36 um, R_on only moves the pole

* transfer switches, path k reads out during phase k+2
xmt0  n0 lo2 bb0 vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1  $ same as the grounding switch, equal lo loads
xmt1  n1 lo3 bb1 vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1  $ same as the grounding switch, equal lo loads
xmt2  n2 lo0 bb2 vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1  $ same as the grounding switch, equal lo loads
xmt3  n3 lo1 bb3 vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1  $ same as the grounding switch, equal lo loads

.ends piestack_core
