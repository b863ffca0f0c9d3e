piestack divider start-up: four phases in order from every latch state
* ============================================================================
* divider_start.sp    Divide-by-two started from each latch state
* ============================================================================

.param flo   = 1.5e9
.param state = 0
.param tstop = 5n
.param clock_ramp  = 0
.param supply_ramp = 0
.csparam tstop = {tstop}
.csparam flo   = {flo}
.csparam vpeak = {vdd}

* ---------------------------------------------------------------- start states
* Bits of state: master side a, master side b, slave side a, slave side b.
* States 5, 6, 9 and 10 are the four latch states. States 0, 3, 12 and 15
* start both sides of each latch level, as a power-up with the clock running
* can. The clock ramp starts from state 12, the level state that a ring of
* clocked inverters rebuilds while clk is low, and the supply ramp from
* state 0 with every node at ground.
.func bit(s, n) {floor(s/2**n) - 2*floor(s/2**(n+1))}
.ic v(xdut.ma)={vdd*bit(state, 3)} v(xdut.mb)={vdd*bit(state, 2)}
+   v(xdut.sa)={vdd*bit(state, 1)} v(xdut.sb)={vdd*bit(state, 0)}

* ---------------------------------------------------------------- supply and clock
* A clock ramp start holds clk2x low for 0.5 ns and then raises its
* amplitude over 2 ns, so its first edges are slow and small. The clock
* buffer's cross-coupled pair still switches clk and clkb with full edges,
* late in the ramp at slow_cold. A supply ramp start brings vdd up in 1 ns
* with the clock running, its amplitude following the supply.
vdd   vdd    0  pwl(0 {vdd*(1 - supply_ramp)} 1n {vdd})
vclk  clkpulse 0  pulse(0 {vdd} 0 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
bclk  clksrc 0  v = v(clkpulse)*min(1, max(1 - clock_ramp, (time - 0.5n)/2n))*v(vdd)/{vdd}
rclk  clksrc clk2x 50

* ---------------------------------------------------------------- device and load
* Untrimmed codes. The core's LO drivers are the load of the phases.
xdut clk2x 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ph0 ph1 ph2 ph3 vdd 0 piestack_phasegen
xcore rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vdd 0 piestack_core
xbase bb0 bb1 bb2 bb3 0 piestack_baseband
rrf   rf  0  50
cl0   bb0 0  0.5p
cl1   bb1 0  0.5p
cl2   bb2 0  0.5p
cl3   bb3 0  0.5p

.control
set num_threads=1
save v(lo0) v(lo1) v(lo2) v(lo3) v(xdut.clk) v(xdut.ma) v(xdut.mb) v(xdut.sa) v(xdut.sb)
let latched = 0
let level = 0
let period = 1/flo

* Every start settles for at least 2 ns before its last two LO periods, a
* ramp start for 2 ns after its ramp ends. At slow_cold the clock buffer
* can pass its first edge only at the end of the clock ramp.
let settle_stop = 2n + 2*period
let ramp_stop = 4.5n + 2*period
let settle_tend = tstop
if settle_stop gt tstop
  let settle_tend = settle_stop
end
let ramp_tend = tstop
if ramp_stop gt tstop
  let ramp_tend = ramp_stop
end
let tend = tstop

* Starts 16 and 17 are the clock ramp and the supply ramp
foreach s 5 6 9 10 0 3 12 15 16 17
  let tend = settle_tend
  if $s eq 16
    alterparam state = 12
    alterparam clock_ramp = 1
    let tend = ramp_tend
  end
  if $s eq 17
    alterparam state = 0
    alterparam clock_ramp = 0
    alterparam supply_ramp = 1
    let tend = ramp_tend
  end
  if $s lt 16
    alterparam state = $s
  end
  reset
  tran 10p $&tend 0 10p

* Rising edges of lo in the last two LO periods must come in the order
* lo0, lo1, lo2, lo3, a quarter period apart within a tenth of a period,
* one pulse each per period
  let half = 0.5*vpeak
  let from = tend - 2*period
  let ordered = 1
  let edge = vector(4)
  foreach k 0 1 2 3
    let up$k = -1
    let next$k = -1
    meas tran up$k when v(lo$k)=$&half rise=1 td=$&from
    meas tran next$k when v(lo$k)=$&half rise=2 td=$&from
    let edge[$k] = up$k
    let repeat = abs((next$k - up$k)/period - 1)
    if up$k lt 0 or next$k lt 0 or repeat gt 0.02
      let ordered = 0
    end
  end
  foreach k 1 2 3
    let lag = (edge[$k] - edge[0])/period
    let lag = lag - floor(lag)
    let expected = $k/4
    if abs(lag - expected) gt 0.1
      let ordered = 0
    end
  end

* Clock to latch delay from the first latch state, vdd/2 to vdd/2. The
* master follows the fall of clk and the slave its rise.
  if $s eq 5
    let clock_period = 0.5/flo
    let latch = 0
    foreach n ma mb sa sb
      foreach d rise fall
        let out$d$n = -1
        let clk$d$n = -1
        meas tran out$d$n when v(xdut.$n)=$&half $d=1 td=$&from
        let window = out$d$n - clock_period
        if latch lt 2
          meas tran clk$d$n when v(xdut.clk)=$&half fall=1 td=$&window
        else
          meas tran clk$d$n when v(xdut.clk)=$&half rise=1 td=$&window
        end
        let delay = 1e12*(out$d$n - clk$d$n)
        echo "delay_{$n}_{$d}_ps = $&delay"
      end
      let latch = latch + 1
    end
  end

  if $s eq 16
    echo "clock_ramp_start = $&ordered"
  end
  if $s eq 17
    echo "supply_ramp_start = $&ordered"
  end
  if $s lt 16
    echo "state$s = $&ordered"
    if $s eq 5 or $s eq 6 or $s eq 9 or $s eq 10
      let latched = latched + ordered
    else
      let level = level + ordered
    end
  end
end
echo "states_in_order = $&latched"
echo "level_starts_in_order = $&level"
quit
.endc

.end
