piestack phase generator bench: LO widths at codes 0 and 15
* ============================================================================
* block_phasegen.sp    Phase generator into the core, codes 0 and 15
* ============================================================================

.param flo   = 1.5e9
.param code  = 0
.param tset  = {max(6n, 4/flo)}
.param tstop = {tset + 2.2/flo}
.csparam tstop = {tstop}
.csparam tset  = {tset}

vdd   vdd    0  {vdd}
vpg   vddpg  0  {vdd}
vclk  clksrc 0  pulse(0 {vdd} 0 30p 30p {0.5/(2*flo) - 30p} {1/(2*flo)})
rclk  clksrc clk2x 50

.func bit(c, n) {floor(c/2**n) - 2*floor(c/2**(n+1))}
vt0   t0  0  {vdd*bit(code, 0)}
vt1   t1  0  {vdd*bit(code, 1)}
vt2   t2  0  {vdd*bit(code, 2)}
vt3   t3  0  {vdd*bit(code, 3)}

xdut clk2x t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 t0 t1 t2 t3 ph0 ph1 ph2 ph3 vddpg 0 piestack_phasegen
xcore rf ph0 ph1 ph2 ph3 lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vdd 0 piestack_core
xbase bb0 bb1 bb2 bb3 0 piestack_baseband
rrf   rf  0  50
cl0   bb0 0  0.5p
cl1   bb1 0  0.5p
cl2   bb2 0  0.5p
cl3   bb3 0  0.5p

.option method=gear

.control
set num_threads=1
save v(lo0) v(lo1) v(lo2) v(lo3) v(clk2x) i(vpg)
let rises = vector(4)
foreach c 0 15
  alterparam code = $c
  reset
  tran 5p $&tstop $&tset
  meas tran vhi max v(lo0)
  meas tran vck max v(clk2x)
  let half = 0.5*vhi
  let hck = 0.5*vck
  meas tran tck1 when v(clk2x)=$&hck rise=1 td=$&tset
  meas tran tck2 when v(clk2x)=$&hck rise=3 td=$&tset
  let tlo = tck2 - tck1
  meas tran ipg avg i(vpg) from=$&tck1 to=$&tck2
  let pw = -1000*ipg*vhi
  let ws = vector(4)
  foreach k 0 1 2 3
    let tr = 0
    let tf = 0
    let tr2 = 0
    meas tran tr when v(lo$k)=$&half rise=1 td=$&tck1
    meas tran tf when v(lo$k)=$&half fall=1 td=$&tr
    meas tran tr2 when v(lo$k)=$&half rise=2 td=$&tck1
    let ws[$k] = 100*(tf - tr)/tlo
    let rises[$k] = tr
    let per = (tr2 - tr)/tlo
    echo per$k = $&per
  end
  let l1 = (rises[1] - rises[0])/tlo
  let l2 = (rises[2] - rises[1])/tlo
  let l3 = (rises[3] - rises[2])/tlo
  let l1 = l1 - floor(l1)
  let l2 = l2 - floor(l2)
  let l3 = l3 - floor(l3)
  echo code $c widths $&ws lags $&l1 $&l2 $&l3 power $&pw
end
quit
.endc
.end
