# ============================================================================
# ulb_ctrl.sdc  timing constraints of the controller
# ============================================================================

set period      20000.0
set async_bound 1000.0
set settle      1000.0
set async_ports [get_ports {en ready cmp_hi cmp_valid rst_n}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# Each output enters the converter through one kit inverter
set_load 0.01 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# en, ready, cmp_hi and cmp_valid come from the analog side at any time, and
# rst_n is the asynchronous reset. Each keeps a bound to its first register
# but no hold or removal check.
set_input_delay 0.0 -clock clk $async_ports
set_max_delay $async_bound -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# code, sw and lock move at the rising edge and must settle before NON falls
# 1 us later. run and bias_en move at the falling edge and must settle
# before the next rising edge starts NON.
set_output_delay -max [expr {$period - $settle}] -clock clk [get_ports {code[*] sw[*] lock}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] sw[*] lock}]
set_output_delay -max 0.0 -clock clk [get_ports {run bias_en}]
set_output_delay -min 0.0 -clock clk [get_ports {run bias_en}]
