* ============================================================================
* calibrated.spice    Whole circuit with bench clocks and loads
* ============================================================================

* The deck that includes this file drives clk_src (clock at 2fLO) and rf_src,
* places the search logic and sets treset, the end of reset.

vdd    vdd    0 {vdd}
vbench bench  0 {vdd}

* Clock at 2fLO through 50 ohm
rclk   clk_src clk2x 50

* Calibration clock, 500 MHz, and reset
vcal   cal_src 0 pulse(0 {vdd} 1n 30p 30p 0.97n 2n)
rcal   cal_src clk_cal 50
vreset rst_n   0 pwl(0 0 {treset} 0 {treset+100p} {vdd})

* Source impedance and baseband loads
rsrc   rf_src rf 50
cload0 bb0 0 0.5p
cload1 bb1 0 0.5p
cload2 bb2 0 0.5p
cload3 bb3 0 0.5p

xdut rf bb0 bb1 bb2 bb3 clk2x
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ sel0 sel1 cmp_en strobe clk_cal dec vdd 0 piestack

* Switch threshold at this corner, constant current of 100 nA x W/L
ivth   bench vth 770n
xmvth  vth vth 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

