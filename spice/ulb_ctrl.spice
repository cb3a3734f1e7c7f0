* ============================================================================
* ulb_ctrl.spice  controller in d_cosim with kit output inverters
* ============================================================================

.subckt ulb_ctrl clk rst_n en ready cmp_hi cmp_valid
+ code5 code4 code3 code2 code1 code0 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ run bias_en lock VDD VSS

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

ain [clk rst_n en ready cmp_hi cmp_valid]
+   [d_clk d_rst_n d_en d_ready d_cmp_hi d_cmp_valid] ulb_ctrl_in

.model ulb_ctrl_in adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd}
+                              rise_delay=100p fall_delay=100p)

* ----------------------------------------------------------------------------
* Icarus core
* ----------------------------------------------------------------------------

* The wrapper drives the complement of every output. $ROOT is replaced by
* the sign-off tool in an included file too, but not by plain ngspice.
acore [d_clk d_rst_n d_en d_ready d_cmp_hi d_cmp_valid]
+     [n_code5 n_code4 n_code3 n_code2 n_code1 n_code0
+      n_sw6 n_sw5 n_sw4 n_sw3 n_sw2 n_sw1 n_sw0 n_run n_bias_en n_lock] ulb_ctrl_vlog

* Every output reaches the analog side 250 ns after Icarus produced it. The
* delay must exceed the largest time step of any deck, because with a shorter
* one d_cosim cuts back a step that overran an output, and ngspice can cut the
* retried step further, to a time that Icarus has already passed.
.model ulb_ctrl_vlog d_cosim simulation="ivlng" delay=250n
+                            sim_args=["$ROOT/build/ctrl/ulb_ctrl.vvp"]

* ----------------------------------------------------------------------------
* Output bridges and kit inverters
* ----------------------------------------------------------------------------

aout [n_code5 n_code4 n_code3 n_code2 n_code1 n_code0
+     n_sw6 n_sw5 n_sw4 n_sw3 n_sw2 n_sw1 n_sw0 n_run n_bias_en n_lock]
+    [a_code5 a_code4 a_code3 a_code2 a_code1 a_code0
+     a_sw6 a_sw5 a_sw4 a_sw3 a_sw2 a_sw1 a_sw0 a_run a_bias_en a_lock] ulb_ctrl_out

.model ulb_ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                               t_rise=100p t_fall=100p)

xcode5   a_code5   VSS VSS VDD VDD code5   sky130_fd_sc_hd__inv_2
xcode4   a_code4   VSS VSS VDD VDD code4   sky130_fd_sc_hd__inv_2
xcode3   a_code3   VSS VSS VDD VDD code3   sky130_fd_sc_hd__inv_2
xcode2   a_code2   VSS VSS VDD VDD code2   sky130_fd_sc_hd__inv_2
xcode1   a_code1   VSS VSS VDD VDD code1   sky130_fd_sc_hd__inv_2
xcode0   a_code0   VSS VSS VDD VDD code0   sky130_fd_sc_hd__inv_2
xsw6     a_sw6     VSS VSS VDD VDD sw6     sky130_fd_sc_hd__inv_2
xsw5     a_sw5     VSS VSS VDD VDD sw5     sky130_fd_sc_hd__inv_2
xsw4     a_sw4     VSS VSS VDD VDD sw4     sky130_fd_sc_hd__inv_2
xsw3     a_sw3     VSS VSS VDD VDD sw3     sky130_fd_sc_hd__inv_2
xsw2     a_sw2     VSS VSS VDD VDD sw2     sky130_fd_sc_hd__inv_2
xsw1     a_sw1     VSS VSS VDD VDD sw1     sky130_fd_sc_hd__inv_2
xsw0     a_sw0     VSS VSS VDD VDD sw0     sky130_fd_sc_hd__inv_2
xrun     a_run     VSS VSS VDD VDD run     sky130_fd_sc_hd__inv_2
xbias_en a_bias_en VSS VSS VDD VDD bias_en sky130_fd_sc_hd__inv_2
xlock    a_lock    VSS VSS VDD VDD lock    sky130_fd_sc_hd__inv_2

.ends ulb_ctrl
