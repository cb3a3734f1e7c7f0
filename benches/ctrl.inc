* ============================================================================
* ctrl.inc  synthesised controller through a search at 50 kHz
* ============================================================================

* ----------------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------------

* At the default chgtol of 1e-14 C a flip-flop's master and slave latches
* flipped inside one step at a falling clock edge at ff_hot, and the code
* left the search. A minimum cell moves a few fC, so the charge test must
* be tighter than that. 1e-15 C gave the power within 0.7 % of 1e-16 C at
* every corner for about half the time points.
.option chgtol=1e-15

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The stimulus inverters have a supply of their own, so that vvdd carries
* the controller's current alone.
vvdd  vdd   0 {vdd}
vdrv  vdrv  0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Every source has 1 ns edges and drives a kit inverter through 1 kohm, so
* each controller input is the complement of its source. The clock rises at
* 10 us and every 20 us after. rst_n is released at 2 us, and cmp_hi changes
* 1.2 us after each rising edge, low for the decision at 70 us and alternating
* after.
vclk  s_clk   0 pulse({vdd} 0 10u 1n 1n 9.999u 20u)
vrst  s_rst_n 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
ven   s_en    0 0
vrdy  s_ready 0 0
vval  s_valid 0 0
vhi   s_hi    0 pulse(0 {vdd} 11.2u 1n 1n 19.999u 40u)

rclk  s_clk   r_clk   1k
rrst  s_rst_n r_rst_n 1k
ren   s_en    r_en    1k
rrdy  s_ready r_ready 1k
rval  s_valid r_valid 1k
rhi   s_hi    r_hi    1k

xiclk r_clk   0 0 vdrv vdrv clk       sky130_fd_sc_hd__inv_2
xirst r_rst_n 0 0 vdrv vdrv rst_n     sky130_fd_sc_hd__inv_2
xien  r_en    0 0 vdrv vdrv en        sky130_fd_sc_hd__inv_2
xirdy r_ready 0 0 vdrv vdrv ready     sky130_fd_sc_hd__inv_2
xival r_valid 0 0 vdrv vdrv cmp_valid sky130_fd_sc_hd__inv_2
xihi  r_hi    0 0 vdrv vdrv cmp_hi    sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

xctrl clk rst_n en ready cmp_hi cmp_valid
+     code5 code4 code3 code2 code1 code0 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+     run bias_en lock vdd 0 vdd 0 ulb_ctrl_syn

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

cl_code5 code5   0 10f
cl_code4 code4   0 10f
cl_code3 code3   0 10f
cl_code2 code2   0 10f
cl_code1 code1   0 10f
cl_code0 code0   0 10f
cl_sw6   sw6     0 10f
cl_sw5   sw5     0 10f
cl_sw4   sw4     0 10f
cl_sw3   sw3     0 10f
cl_sw2   sw2     0 10f
cl_sw1   sw1     0 10f
cl_sw0   sw0     0 10f
cl_run   run     0 10f
cl_bias  bias_en 0 10f
cl_lock  lock    0 10f
