piestack skew bench: fall-edge positions along the trail path, codes held
* ============================================================================
* block_skew.sp    Fall-edge skew of the four phases by stage
* ============================================================================

.param flo   = 1.5e9
.param hold  = 8
.param tset  = 6n
.param tstop = {tset + 5.5/flo}
.csparam flo   = {flo}
.csparam hold  = {hold}
.csparam tset  = {tset}
.csparam tstop = {tstop}

.include $ROOT/spice/piestack.spice
.include $ROOT/spice/piestack_wires.spice
.include $ROOT/benches/include/held_codes.spice

* Switch threshold at this corner, as in the calibrated benches
ivth   bench vth 770n
xmvth  vth vth 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.save v(vdd) v(vth) v(clk2x) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)
+ v(xdut.xphasegen.clk) v(xdut.xphasegen.ma) v(xdut.xphasegen.mb)
+ v(xdut.xphasegen.sa) v(xdut.xphasegen.sb)
+ v(xdut.xphasegen.uma) v(xdut.xphasegen.umb) v(xdut.xphasegen.usa) v(xdut.xphasegen.usb)
+ v(xdut.xphasegen.tma) v(xdut.xphasegen.tmb) v(xdut.xphasegen.tsa) v(xdut.xphasegen.tsb)
+ v(xdut.xphasegen.xph0.tx) v(xdut.xphasegen.xph1.tx) v(xdut.xphasegen.xph2.tx) v(xdut.xphasegen.xph3.tx)
+ v(xdut.xphasegen.xph0.vb) v(xdut.xphasegen.xph1.vb) v(xdut.xphasegen.xph2.vb) v(xdut.xphasegen.xph3.vb)
+ v(xdut.xphasegen.xph0.rb) v(xdut.xphasegen.xph1.rb) v(xdut.xphasegen.xph2.rb) v(xdut.xphasegen.xph3.rb)
+ v(xdut.xphasegen.xph0.rc) v(xdut.xphasegen.xph1.rc) v(xdut.xphasegen.xph2.rc) v(xdut.xphasegen.xph3.rc)
+ v(xdut.xphasegen.xph0.gx) v(xdut.xphasegen.xph1.gx) v(xdut.xphasegen.xph2.gx) v(xdut.xphasegen.xph3.gx)

.control
set num_threads=1
alterparam code = $&hold
reset
tran 10p $&tstop 0 5p

meas tran vsupply avg v(vdd) from=$&tset to=$&tstop
meas tran vswitch avg v(vth) from=$&tset to=$&tstop
let half = vsupply/2
let tlo = 1/flo
echo "vth_v = $&vswitch"

* ---------------------------------------------------------------- trail path
* Stage s runs from node s-1 to node s. Each phase ends on the rise of the
* opposite tap, which follows the master (phases 0, 2) or the slave (1, 3).
set stages = ( clock latch tap_first tap_second ramp_driver ramp ramp_inverter restore gate output lo_driver )
set clockedge = ( fall rise fall rise )
set latch = ( ma sb mb sa )
set tapin = ( umb usa uma usb )
set tap = ( tmb tsa tma tsb )

* edge times, at[4s+k] for stage s and phase k, means of four periods
let at = vector(48)*0
let thrise = vector(4)*0
let thfall = vector(4)*0
let hrise = vector(4)*0
let hfall = vector(4)*0
let t = vector(12)

foreach k 0 1 2 3
  let i = $k + 1
  set ck = $clockedge[$&i]
  set nl = $latch[$&i]
  set nu = $tapin[$&i]
  set nt = $tap[$&i]
  foreach j 1 2 3 4
    let t = t*0

    * A node can cross half supply a little before the node that drives it,
    * so every edge is searched from 60 ps ahead of the previous one.
    meas tran tl when v(xdut.xphasegen.$nl)=$&half rise=$j td=$&tset
    let from = tl - tlo/2
    meas tran tc when v(clk2x)=$&half $ck=1 td=$&from
    let t[0] = tc
    let from = tc - 60p
    meas tran tk when v(xdut.xphasegen.clk)=$&half $ck=1 td=$&from
    let t[1] = tk
    let t[2] = tl
    let from = tl - 60p
    meas tran tu when v(xdut.xphasegen.$nu)=$&half fall=1 td=$&from
    let t[3] = tu
    let from = tu - 60p
    meas tran tp when v(xdut.xphasegen.$nt)=$&half rise=1 td=$&from
    let t[4] = tp
    let from = tp - 60p
    meas tran tx when v(xdut.xphasegen.xph{$k}.tx)=$&half fall=1 td=$&from
    let t[5] = tx
    let from = tx - 60p
    meas tran tv when v(xdut.xphasegen.xph{$k}.vb)=$&half rise=1 td=$&from
    let t[6] = tv
    let from = tv - 60p
    meas tran tb when v(xdut.xphasegen.xph{$k}.rb)=$&half fall=1 td=$&from
    let t[7] = tb
    let from = tb - 60p
    meas tran tr when v(xdut.xphasegen.xph{$k}.rc)=$&half rise=1 td=$&from
    let t[8] = tr
    let from = tr - 60p
    meas tran tg when v(xdut.xphasegen.xph{$k}.gx)=$&half fall=1 td=$&from
    let t[9] = tg
    let from = tg - 60p
    meas tran th when v(xdut.ph$k)=$&half rise=1 td=$&from
    let t[10] = th
    let from = th - 60p
    meas tran tf when v(xdut.lo$k)=$&vswitch fall=1 td=$&from
    let t[11] = tf

    * the pulse that this edge ends
    let from = tf - tlo/2
    meas tran ts when v(xdut.lo$k)=$&vswitch rise=1 td=$&from
    meas tran hs when v(xdut.lo$k)=$&half rise=1 td=$&from
    let from = tf - 60p
    meas tran hf when v(xdut.lo$k)=$&half fall=1 td=$&from

    foreach s 0 1 2 3 4 5 6 7 8 9 10 11
      let n = 4*$s + $k
      let at[n] = at[n] + t[$s]/4
    end
    let thrise[$k] = thrise[$k] + ts/4
    let thfall[$k] = thfall[$k] + tf/4
    let hrise[$k] = hrise[$k] + hs/4
    let hfall[$k] = hfall[$k] + hf/4
  end
end

* ---------------------------------------------------------------- results
* Delays in ps, spreads and spacing errors in points of the LO period
foreach s 1 2 3 4 5 6 7 8 9 10 11
  let d = vector(4)
  foreach k 0 1 2 3
    let n = 4*$s + $k
    let m = n - 4
    let delay = 1e12*(at[n] - at[m])
    let d[$k] = delay
    echo "delay_$stages[$s]{$k}_ps = $&delay"
  end
  let spread = 100e-12*(vecmax(d) - vecmin(d))/tlo
  echo "spread_$stages[$s]_pts = $&spread"
end

foreach k 0 1 2 3
  let next = $k + 1 - 4*floor(($k + 1)/4)
  let n = 44 + $k
  let m = 44 + next
  let x = (at[m] - at[n])/tlo
  let spacing = 100*(x - floor(x)) - 25
  let x = (thrise[next] - thfall[$k])/tlo
  let gap = 100*(x - floor(x + 0.5))
  let wth = 100*(thfall[$k] - thrise[$k])/tlo
  let w50 = 100*(hfall[$k] - hrise[$k])/tlo
  echo "fall_spacing_error{$k}_pts = $&spacing"
  echo "gap{$k}_pts = $&gap"
  echo "width{$k}_pct = $&w50"
  echo "width_at_threshold{$k}_pct = $&wth"
end
quit
.endc

.end
