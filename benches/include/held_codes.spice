* ============================================================================
* held_codes.spice    Whole circuit with every trim code held by the bench
* ============================================================================

.param code = 0

vdd    vdd    0 {vdd}
vbench bench  0 {vdd}

* Clock at 2fLO through 50 ohm
vclk   clk_src 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*flo)-30p} {1/(2*flo)})
rclk   clk_src clk2x 50

* Same code on every phase, LSB first
vbit0  bit0 0 {vdd*(code - 2*floor(code/2))}
vbit1  bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit2  bit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbit3  bit3 0 {vdd*floor(code/8)}

* Detector idle, as after calibration
vcmp_en cmp_en 0 0
vstrobe strobe 0 0
vsel0   sel0   0 0
vsel1   sel1   0 0
vcal    clk_cal 0 0

xdut rf bb0 bb1 bb2 bb3 clk2x
+ bit0 bit1 bit2 bit3 bit0 bit1 bit2 bit3
+ bit0 bit1 bit2 bit3 bit0 bit1 bit2 bit3
+ sel0 sel1 cmp_en strobe clk_cal dec vdd 0 piestack

* RF source idle, baseband loads
rsrc   rf 0 50
cload0 bb0 0 0.5p
cload1 bb1 0 0.5p
cload2 bb2 0 0.5p
cload3 bb3 0 0.5p

.save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
