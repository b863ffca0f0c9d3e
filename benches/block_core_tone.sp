piestack core and baseband tone testbench
* ============================================================================
* block_core_tone.sp    Core and baseband tone testbench
* ============================================================================

* ---------------------------------------------------------------- settings
* flo comes from the run, duty is the 50% width of each ph pulse
.param period = {1/flo}
.param duty   = 0.25
.param edge   = 30p
.param tone   = 20m
.param tone2  = 20m
.param tstart = 2n
.param tstop  = {tstart + 160n}
.param tmeas  = {tstart + 60n}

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
* Both tones start together. I and Q carry only the fLO + 1 MHz tone and the
* even mode only the 2fLO + 10 MHz tone, so one run gives all three figures.
vrf1 rfs1 0    sin(0 {tone}  {flo + 1e6}    {tstart})
vrf2 rfs  rfs1 sin(0 {tone2} {2*flo + 10e6} {tstart})
rsrc rfs  rf   50

* ---------------------------------------------------------------- device
xcore rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vdd 0 piestack_core
xbase bb0 bb1 bb2 bb3 0 piestack_baseband
cl0 bb0 0 0.5p
cl1 bb1 0 0.5p
cl2 bb2 0 0.5p
cl3 bb3 0 0.5p

* ---------------------------------------------------------------- analysis
.option method=gear reltol=1e-4
.save v(bb0) v(bb1) v(bb2) v(bb3) v(lo0) v(lo1) i(vdd) i(vph0)
.tran 10p {tstop}

* ---------------------------------------------------------------- measures
* LO edges and width
.meas tran lo0_rise      trig v(lo0) val={0.1*vdd} rise=20 targ v(lo0) val={0.9*vdd} rise=20
.meas tran lo0_fall      trig v(lo0) val={0.9*vdd} fall=20 targ v(lo0) val={0.1*vdd} fall=20
.meas tran lo0_high      trig v(lo0) val={0.5*vdd} rise=20 targ v(lo0) val={0.5*vdd} fall=20
.meas tran lo0_down      when v(lo0)={0.5*vdd} fall=20
.meas tran lo1_up        when v(lo1)={0.5*vdd} rise=20
.meas tran lo0_rise_ps   param='1e12*lo0_rise'
.meas tran lo0_fall_ps   param='1e12*lo0_fall'
.meas tran lo0_width_pct param='100*lo0_high/period'
.meas tran lo01_gap_ps   param='1e12*(lo1_up - lo0_down)'

* driver supply, whole LO periods
.meas tran idd           avg i(vdd) from={tmeas} to={tmeas + 60*period}
.meas tran driver_mw     param='-1e3*idd*vdd'

* ph0 input capacitance from the charge of one falling edge
.meas tran qph0          integ i(vph0) from={1n + 40*period - 50p} to={1n + 40*period + period/8}
.meas tran ph0_cin_ff    param='1e15*qph0/vdd'

.control
set num_threads=1
run
linearize v(bb0) v(bb1) v(bb2) v(bb3)
wrdata core_tone.dat v(bb0) v(bb1) v(bb2) v(bb3)
rusage
* Quit here, because batch mode would otherwise run the netlist's .tran a
* second time, and ngspice fails the param measures on that rerun.
quit
.endc

.end
