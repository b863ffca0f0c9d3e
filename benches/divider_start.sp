piestack divider start-up: four phases in order from every latch state
* ============================================================================
* divider_start.sp    Divide-by-two started from each latch state
* ============================================================================

.param flo   = 1.5e9
.param state = 0
.param tstop = 5n
.csparam tstop = {tstop}
.csparam flo   = {flo}
.csparam vpeak = {vdd}

* ---------------------------------------------------------------- start states
* Bits of state: master side a, master side b, slave side a, slave side b.
* States 5, 6, 9 and 10 are the four latch states. States 0, 3, 12 and 15
* start both sides of each latch level, as a power-up with the clock running
* can. Only the unequal keepers can resolve them, and the writers may hold
* them against the keepers.
.func bit(s, n) {floor(s/2**n) - 2*floor(s/2**(n+1))}
.ic v(xdut.ma)={vdd*bit(state, 3)} v(xdut.mb)={vdd*bit(state, 2)}
+   v(xdut.sa)={vdd*bit(state, 1)} v(xdut.sb)={vdd*bit(state, 0)}

* ---------------------------------------------------------------- supply and clock
vdd   vdd    0  {vdd}
vclk  clksrc 0  pulse(0 {vdd} 0 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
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
save v(lo0) v(lo1) v(lo2) v(lo3)
let latched = 0
let level = 0
foreach s 5 6 9 10 0 3 12 15
  alterparam state = $s
  reset
  tran 10p $&tstop 0 10p

* Rising edges of lo in the last two LO periods must come in the order
* lo0, lo1, lo2, lo3, a quarter period apart within a tenth of a period,
* one pulse each per period
  let period = 1/flo
  let half = 0.5*vpeak
  let from = $&tstop - 2*period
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
  echo "state$s = $&ordered"
  if $s eq 5 or $s eq 6 or $s eq 9 or $s eq 10
    let latched = latched + ordered
  else
    let level = level + ordered
  end
end
echo "states_in_order = $&latched"
echo "level_starts_in_order = $&level"
quit
.endc

.end
