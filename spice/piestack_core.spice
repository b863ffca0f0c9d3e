* ============================================================================
* piestack_core.spice    Four-path stacking switch array with LO drivers
* ============================================================================

* ---------------------------------------------------------------- LO driver
.subckt piestack_lo_driver ph lo vdd vss

* input stage, about 28 fF on the phase generator
xmp1  s1 ph  vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  m=1  $ P/N 2.4 for equal edges
xmn1  s1 ph  vss vss sg13_lv_nmos w=5u  l=0.13u ng=2  m=1  $ taper 4 to the next stage

* middle stage
xmp2  s2 s1  vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 m=1  $ sharp input edge for the last stage
xmn2  s2 s1  vss vss sg13_lv_nmos w=20u l=0.13u ng=6  m=1  $ taper 1.5 to the last stage

* output stage
* A larger last stage gave slower edges in simulation, because its own drain
* and input load grow faster than the drive, so the taper ends at 1.5.
xmp3  lo s2  vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 m=1  $ rise 31 ps at slow_cold into two gates
xmn3  lo s2  vss vss sg13_lv_nmos w=30u l=0.13u ng=12 m=1  $ fall 28 ps at slow_cold into two gates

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
