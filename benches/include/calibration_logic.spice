* ============================================================================
* calibration_logic.spice    Search logic in d_cosim with its output drives
* ============================================================================

* The SAR runs in Verilator through d_cosim. Each output reaches the analog
* as a bridge behind 2 kohm, the on-resistance of the output stage of the
* sg13g2_buf_1 cell that the placed logic drives it with, and the bridge's
* 50 ps ramp stands for the cell's edge. As transistors, the 16 cells of the
* trim lines cost an eighth of a whole-circuit run, and the six of the
* control and status lines add 24 more devices.

.subckt calibration_logic clk_cal rst_n dec
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ sel0 sel1 cmp_en strobe done cal_error vdd vss

* Analog to digital, at mid supply
abridge_in [clk_cal rst_n dec] [clk_d rst_d dec_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* Search logic, MSB first on both vectors
asearch [clk_d rst_d dec_d]
+ [done_d error_d strobe_d en_d sel1_d sel0_d t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] search
.model search d_cosim simulation="$ROOT/build/cosim/piestack_cal_cosim.so" delay=10p

* Digital to analog
abridge_out [done_d error_d strobe_d en_d sel1_d sel0_d t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [done_a error_a strobe_a en_a sel1_a sel0_a a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* Output drives
rdrv_done   done      done_a   2k
rdrv_error  cal_error error_a  2k
rdrv_strobe strobe    strobe_a 2k
rdrv_en     cmp_en    en_a     2k
rdrv_sel1   sel1      sel1_a   2k
rdrv_sel0   sel0      sel0_a   2k
rdrv_t0   trim0  a0     2k
rdrv_t1   trim1  a1     2k
rdrv_t2   trim2  a2     2k
rdrv_t3   trim3  a3     2k
rdrv_t4   trim4  a4     2k
rdrv_t5   trim5  a5     2k
rdrv_t6   trim6  a6     2k
rdrv_t7   trim7  a7     2k
rdrv_t8   trim8  a8     2k
rdrv_t9   trim9  a9     2k
rdrv_t10  trim10 a10    2k
rdrv_t11  trim11 a11    2k
rdrv_t12  trim12 a12    2k
rdrv_t13  trim13 a13    2k
rdrv_t14  trim14 a14    2k
rdrv_t15  trim15 a15    2k

.ends calibration_logic
