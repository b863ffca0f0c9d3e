piestack core and baseband gain at one tone
* ============================================================================
* core_tone.sp    Drawn core gain with testbench LO phases
* ============================================================================

* ---------------------------------------------------------------- settings
* flo and vdd come from the run
.param period = {1/flo}
.param duty   = 0.25
.param edge   = 30p
.param emf    = 20m
.param tone   = 2n
.param settle = 50n
.param window = 20n
.param tstop  = {tone + settle + window + 1n}

.include $ROOT/spice/piestack_baseband.spice

* ---------------------------------------------------------------- supply
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- phases
* Active low, phase k a quarter period after phase k-1
vph0 phs0 0 pulse({vdd} 0 {1n + 0*period/4 - edge/2} {edge} {edge} {duty*period - edge} {period})
vph1 phs1 0 pulse({vdd} 0 {1n + 1*period/4 - edge/2} {edge} {edge} {duty*period - edge} {period})
vph2 phs2 0 pulse({vdd} 0 {1n + 2*period/4 - edge/2} {edge} {edge} {duty*period - edge} {period})
vph3 phs3 0 pulse({vdd} 0 {1n + 3*period/4 - edge/2} {edge} {edge} {duty*period - edge} {period})
rph0 phs0 ph0 50
rph1 phs1 ph1 50
rph2 phs2 ph2 50
rph3 phs3 ph3 50

* ---------------------------------------------------------------- rf source
vrf  rfs 0 sin(0 {emf} {flo + 1e6} {tone})
rsrc rfs rf 50

* ---------------------------------------------------------------- device
xcore rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vdd 0 piestack_core
xbase bb0 bb1 bb2 bb3 0 piestack_baseband
cl0 bb0 0 0.5p
cl1 bb1 0 0.5p
cl2 bb2 0 0.5p
cl3 bb3 0 0.5p

* ---------------------------------------------------------------- analysis
.save v(bb0) v(bb1) v(bb2) v(bb3)
.tran 10p {tstop}

.meas tran emf_v    param='emf'
.meas tran tone_s   param='tone'
.meas tran settle_s param='settle'
.meas tran window_s param='window'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata core_tone.dat v(bb0) v(bb1) v(bb2) v(bb3)
rusage
quit
.endc

.end
