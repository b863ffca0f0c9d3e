piestack LO driver: lo width against ph width, edges and fall spread
* ============================================================================
* block_lo_driver.sp    LO driver pulse transfer and fall-edge spread
* ============================================================================

* ---------------------------------------------------------------- settings
* flo and vdd come from the run, duty is the 50% width of every ph pulse
.param period = {1/flo}
.param duty   = 0.25
.param edge   = 40p
.param start  = 1n
.param tstop  = {start + 7.5*period}
.csparam supply = {vdd}
.csparam tlo    = {period}
.csparam start  = {start}
.csparam tstop  = {tstop}

.include $ROOT/spice/piestack_baseband.spice
.include $ROOT/spice/piestack_detector.spice

* ---------------------------------------------------------------- supply
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- phases
* Active low, phase k a quarter period after phase k-1. The 40 ps ramp gives
* 32 ps from 10 to 90%, and the 50% width is duty times the period.
vph0 phs0 0 pulse({vdd} 0 {start + 0*period/4 - edge/2} {edge} {edge} {duty*period - edge} {period})
vph1 phs1 0 pulse({vdd} 0 {start + 1*period/4 - edge/2} {edge} {edge} {duty*period - edge} {period})
vph2 phs2 0 pulse({vdd} 0 {start + 2*period/4 - edge/2} {edge} {edge} {duty*period - edge} {period})
vph3 phs3 0 pulse({vdd} 0 {start + 3*period/4 - edge/2} {edge} {edge} {duty*period - edge} {period})
rph0 phs0 ph0 50
rph1 phs1 ph1 50
rph2 phs2 ph2 50
rph3 phs3 ph3 50

* ---------------------------------------------------------------- device
* RF input idle through the source resistance, baseband as in the circuit
rsrc rf 0 50
xcore rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vdd 0 piestack_core
xbase bb0 bb1 bb2 bb3 0 piestack_baseband
cl0 bb0 0 0.5p
cl1 bb1 0 0.5p
cl2 bb2 0 0.5p
cl3 bb3 0 0.5p

* ---------------------------------------------------------------- lo loads
* Idle detector slicer and 100 um of wire on every lo
xsl0 lo0 0 sl0 vdd 0 piestack_detector_slicer
xsl1 lo1 0 sl1 vdd 0 piestack_detector_slicer
xsl2 lo2 0 sl2 vdd 0 piestack_detector_slicer
xsl3 lo3 0 sl3 vdd 0 piestack_detector_slicer
xav0 sl0 av0 0 piestack_detector_averager
xav1 sl1 av1 0 piestack_detector_averager
xav2 sl2 av2 0 piestack_detector_averager
xav3 sl3 av3 0 piestack_detector_averager
cwl0 lo0 0 20f
cwl1 lo1 0 20f
cwl2 lo2 0 20f
cwl3 lo3 0 20f

* ---------------------------------------------------------------- threshold
* Switch threshold at this corner, as in the skew bench
ivth  vdd vth 770n
xmvth vth vth 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.save v(ph0) v(ph1) v(ph2) v(ph3) v(lo0) v(lo1) v(lo2) v(lo3) v(vth) i(vph0)

.control
set num_threads=1
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* ---------------------------------------------------------------- width sweep
* Edges and widths of lo0 are means over the last four periods. A lo pulse
* that never crosses half supply is printed as width 0 with no edges.
foreach pct 10 12 15 18 21 25
  alterparam duty = $pct/100
  reset
  tran 2p $&tstop 0 2p

  let from = start + 3.5*tlo - tlo/8
  meas tran peak max v(lo0) from=$&from to=$&tstop
  let phw = 0
  let wide = 0
  let rise = 0
  let fall = 0
  let lead = 0
  let trail = 0
  foreach j 0 1 2 3
    let t0 = start + (3 + $j)*tlo - tlo/8
    meas tran pa when v(ph0)=$&half fall=1 td=$&t0
    meas tran pb when v(ph0)=$&half rise=1 td=$&pa
    let phw = phw + (pb - pa)/4
    if peak > half
      meas tran la when v(lo0)=$&half rise=1 td=$&pa
      meas tran lb when v(lo0)=$&half fall=1 td=$&la
      let wide = wide + (lb - la)/4
      let lead = lead + (la - pa)/4
      let trail = trail + (lb - pb)/4
    end
    if peak > high
      let from = la - tlo/8
      meas tran ra when v(lo0)=$&low rise=1 td=$&from
      meas tran rb when v(lo0)=$&high rise=1 td=$&ra
      meas tran fa when v(lo0)=$&high fall=1 td=$&rb
      meas tran fb when v(lo0)=$&low fall=1 td=$&fa
      let rise = rise + (rb - ra)/4
      let fall = fall + (fb - fa)/4
    end
  end
  let ph_pct = 100*phw/tlo
  let lo_pct = 100*wide/tlo
  let peak_v = peak
  echo "ph_width_{$pct}_pct = $&ph_pct"
  echo "lo_width_{$pct}_pct = $&lo_pct"
  echo "lo_peak_{$pct}_v = $&peak_v"
  if peak > half
    let lead_ps = 1e12*lead
    let trail_ps = 1e12*trail
    echo "delay_rise_{$pct}_ps = $&lead_ps"
    echo "delay_fall_{$pct}_ps = $&trail_ps"
  end
  if peak > high
    let rise_ps = 1e12*rise
    let fall_ps = 1e12*fall
    echo "lo_rise_{$pct}_ps = $&rise_ps"
    echo "lo_fall_{$pct}_ps = $&fall_ps"
  end
end

* ---------------------------------------------------------------- ph load
* Input capacitance from the charge of one falling ph edge, last run (25%)
let t0 = start + 5*tlo - 50p
let t1 = start + 5*tlo + tlo/8
meas tran qph integ i(vph0) from=$&t0 to=$&t1
let cin_ff = 1e15*qph/supply
echo "ph_cin_ff = $&cin_ff"

* ---------------------------------------------------------------- fall spread
* Falls at the switch threshold, last run (25%), means of four periods.
* Position p_k is the fall of lo_k less k quarter periods, and the spacing
* error of k is p_(k+1) - p_k, with p_4 = p_0.
meas tran vswitch avg v(vth) from=$&start to=$&tstop
let p = vector(4)*0
foreach k 0 1 2 3
  foreach j 0 1 2 3
    let t0 = start + (3 + $j)*tlo + $k*tlo/4
    meas tran tf when v(lo$k)=$&vswitch fall=1 td=$&t0
    let p[$k] = p[$k] + (tf - t0)/4
  end
end
let p_ps = 1e12*p
let spacing = vector(4)
foreach k 0 1 2 3
  let next = $k + 1 - 4*floor(($k + 1)/4)
  let spacing[$k] = 100*(p[next] - p[$k])/tlo
  let e = spacing[$k]
  let f = p_ps[$k]
  echo "fall{$k}_ps = $&f"
  echo "fall_spacing_error{$k}_pts = $&e"
end
let spread_ps = vecmax(p_ps) - vecmin(p_ps)
let spread_pts = 100e-12*spread_ps/tlo
let rms_pts = sqrt(mean(spacing*spacing))
echo "vth_v = $&vswitch"
echo "fall_spread_ps = $&spread_ps"
echo "fall_spread_pts = $&spread_pts"
echo "fall_spacing_rms_pts = $&rms_pts"
rusage
quit
.endc

.end
