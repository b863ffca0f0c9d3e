block_phasegen phase generator bench
* ============================================================================
* block_phasegen.sp  --  phase widths over trim code, delay and power
* ============================================================================

.param flo   = 1.5e9
.param code  = 0
.param code0 = {code}
.param code1 = {code}
.param code2 = {code}
.param code3 = {code}
.param tstop = {6n + 2.2/flo}
.csparam tstop = {tstop}

* ---------------------------------------------------------------- supply and clock
vdd   vdd    0  {vdd}
vss   vss    0  0
vclk  clksrc 0  pulse(0 {vdd} 0 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
rclk  clksrc clk2x 50

* ---------------------------------------------------------------- trim codes
.func bit(c, n) {floor(c/2**n) - 2*floor(c/2**(n+1))}
vt0   trim0  0  {vdd*bit(code0, 0)}
vt1   trim1  0  {vdd*bit(code0, 1)}
vt2   trim2  0  {vdd*bit(code0, 2)}
vt3   trim3  0  {vdd*bit(code0, 3)}
vt4   trim4  0  {vdd*bit(code1, 0)}
vt5   trim5  0  {vdd*bit(code1, 1)}
vt6   trim6  0  {vdd*bit(code1, 2)}
vt7   trim7  0  {vdd*bit(code1, 3)}
vt8   trim8  0  {vdd*bit(code2, 0)}
vt9   trim9  0  {vdd*bit(code2, 1)}
vt10  trim10 0  {vdd*bit(code2, 2)}
vt11  trim11 0  {vdd*bit(code2, 3)}
vt12  trim12 0  {vdd*bit(code3, 0)}
vt13  trim13 0  {vdd*bit(code3, 1)}
vt14  trim14 0  {vdd*bit(code3, 2)}
vt15  trim15 0  {vdd*bit(code3, 3)}

xdut clk2x trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10
+ trim11 trim12 trim13 trim14 trim15 ph0 ph1 ph2 ph3 vdd vss piestack_phasegen

* ---------------------------------------------------------------- LO driver input stand-in
xl0n lo0 ph0 vss vss sg13_lv_nmos w=2u l=0.13u
xl0p lo0 ph0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xl1n lo1 ph1 vss vss sg13_lv_nmos w=2u l=0.13u
xl1p lo1 ph1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xl2n lo2 ph2 vss vss sg13_lv_nmos w=2u l=0.13u
xl2p lo2 ph2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xl3n lo3 ph3 vss vss sg13_lv_nmos w=2u l=0.13u
xl3p lo3 ph3 vdd vdd sg13_lv_pmos w=4u l=0.13u

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- runs
* Every code is run on all four phases at once. Widths are taken on the
* active-low pulse at half supply over one LO period after 6 ns, because
* the divider starts from its operating point. The step is the width change
* per code, and monotonic means every step narrows the pulse. The lag from
* a clk2x edge to the leading edge of ph_k is taken modulo the clk2x period,
* so above 1 GHz it can miss whole periods; a 0.5 GHz run gives it in full.
.control
set num_threads=1
save v(ph0) v(ph1) v(ph2) v(ph3) v(clk2x) v(vdd) i(vdd)
let widths = vector(64)
let lags = vector(4)
let power = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  tran 2p $&tstop 5n
  let half = 0.5*v(vdd)[0]
  meas tran tck1 when v(clk2x)=$&half rise=1 td=6n
  meas tran tck2 when v(clk2x)=$&half rise=2 td=6n
  let tclk = tck2 - tck1
  let tlo = 2*tclk
  let tend = tck1 + tlo
  meas tran ivdd avg i(vdd) from=$&tck1 to=$&tend
  let power[$c] = -1000*ivdd*v(vdd)[0]
  foreach k 0 1 2 3
    let tf = 0
    let tr = 0
    meas tran tf when v(ph$k)=$&half fall=1 td=$&tck1
    meas tran tr when v(ph$k)=$&half rise=1 td=$&tck1
    let d = tr - tf
    let widths[4*$c + $k] = 100*(d - tlo*floor(d/tlo))/tlo
    if tf = 0
      let widths[4*$c + $k] = -1
    end
    if tr = 0
      let widths[4*$c + $k] = -1
    end
    if $c = 0
      let lags[$k] = 1e12*((tf - tck1) - tclk*floor((tf - tck1)/tclk))
    end
  end
end

* ---------------------------------------------------------------- figures
let step_max = 0
let step_mean_min = 100
let monotonic = 1
foreach k 0 1 2 3
  let w0 = widths[$k]
  let w8 = widths[32 + $k]
  let w15 = widths[60 + $k]
  let dl = lags[$k]
  echo w{$k}_code0 = $&w0
  echo w{$k}_code8 = $&w8
  echo w{$k}_code15 = $&w15
  echo lag{$k}_ps = $&dl
  let mean = (w0 - w15)/15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let step = widths[4*$c + $k] - widths[4*$c + 4 + $k]
    if step > step_max
      let step_max = step
    end
    if step <= 0
      let monotonic = 0
    end
  end
  if mean < step_mean_min
    let step_mean_min = mean
  end
end
let step_ratio = step_max/step_mean_min
let power_mw = power[0]
echo step_max_pts = $&step_max
echo step_mean_pts = $&step_mean_min
echo step_ratio = $&step_ratio
echo monotonic = $&monotonic
echo power_mw = $&power_mw
.endc
.end
