# ============================================================================
# constraint.sdc    Timing of piestack_cal at 500 MHz
# ============================================================================

current_design piestack_cal

# ---------------------------------------------------------------- clock
set clk_period 2.0
create_clock -name clk_cal -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk_cal]

# ---------------------------------------------------------------- ports
set inputs  [get_ports {rst_n dec}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs
set_max_fanout 8 [current_design]

set_input_delay  [expr {0.2 * $clk_period}] -clock clk_cal [get_ports dec]
set_output_delay [expr {0.2 * $clk_period}] -clock clk_cal $outputs

# ---------------------------------------------------------------- reset
# rst_n is asynchronous and resets the two synchroniser flops alone, so its
# paths to them are false. The synchronised reset is launched by the second
# flop and timed as an internal path, with recovery and removal checks at
# every other flop. The flow stops here if the synchroniser is not found.
set sync_resets [get_pins release_sync*/RESET_B]
if {[llength $sync_resets] != 2} {
    error "expected the reset pins of two synchroniser flops, found [llength $sync_resets]"
}
set_false_path -from [get_ports rst_n] -to $sync_resets

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
