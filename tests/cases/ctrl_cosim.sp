ulb_ctrl d_cosim smoke test, 50 kHz clock, fixed comparator answers

* ============================================================================
* ctrl_cosim.sp  controller search through d_cosim
* ============================================================================

.param vdd=1.8
.include ../../spice/ulb_ctrl.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vvdd  vdd   0 {vdd}
vclk  clk   0 pulse(0 {vdd} 10u 1n 1n 9.999u 20u)
vrst  rst_n 0 pwl(0 0 5u 0 5.001u {vdd})
vrdy  ready 0 pwl(0 0 12u 0 12.001u {vdd})
ven   en    0 pwl(0 0 15u 0 15.001u {vdd})
vval  cmp_valid 0 {vdd}

* Decisions are read at the rising edges 90u to 230u as H L H H L H, which
* searches to 45, then L L while tracking, which leaves 43.
vhi   cmp_hi 0 pwl(0 0  85u 0 85.001u {vdd}  105u {vdd} 105.001u 0
+                 125u 0 125.001u {vdd} 165u {vdd} 165.001u 0
+                 185u 0 185.001u {vdd} 205u {vdd} 205.001u 0)

* ----------------------------------------------------------------------------
* Controller and loads
* ----------------------------------------------------------------------------

xctrl clk rst_n en ready cmp_hi cmp_valid
+     code5 code4 code3 code2 code1 code0 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+     run bias_en lock vdd 0 ulb_ctrl

cload5 code5 0 2f
cload4 code4 0 2f
cload3 code3 0 2f
cload2 code2 0 2f
cload1 code1 0 2f
cload0 code0 0 2f
cloadr run   0 2f
cloadl lock  0 2f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* The analysis runs from the control block alone, because a second run
* cannot restart the Icarus simulation.
.control
tran 20n 245u
meas tran supply find v(vdd)   at=240u
meas tran bit5   find v(code5) at=240u
meas tran bit4   find v(code4) at=240u
meas tran bit3   find v(code3) at=240u
meas tran bit2   find v(code2) at=240u
meas tran bit1   find v(code1) at=240u
meas tran bit0   find v(code0) at=240u
meas tran vlock  find v(lock)  at=240u
let half       = 0.5 * supply
let final_code = 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let lock_flag  = vlock gt half
echo "final_code = $&final_code"
echo "lock = $&lock_flag"
.endc

.end
