* ============================================================================
* converter.inc  converter testbench around uluboost
* ============================================================================

.include $ROOT/spice/ulb_ctrl.spice
.include $ROOT/spice/uluboost.spice

* inductor, 10 uH and 0.3 ohm (Q of 10 at 50 kHz), ammeter in series
vil     vin   lin  0
lind    lin   lr   10u
rind    lr    lx   0.3
cpad    lx    0    1p

* storage node behind 0.1 ohm, VDD through an ammeter
vstore  store 0    {vdd}
rstore  store stor 0.1
viout   vout  stor 0
vivdd   stor  vdd  0

* clock and nFET pulse through 1 kohm and a kit inverter, sources inverted
.param tclk=20u tnon=1u
vclk    clks  0    pulse({vdd} 0 1u 1n 1n {tclk/2-1n} {tclk})
rclk    clks  clki 1k
xiclk   clki  0 0 vdd vdd clk  sky130_fd_sc_hd__inv_2
vnon    nons  0    pulse({vdd} 0 1u 1n 1n {tnon-1n} {tclk})
rnon    nons  noni 1k
xinon   noni  0 0 vdd vdd non  sky130_fd_sc_hd__inv_2

xdut vout vdd 0 0 lx vin clk non en rstn lock code5 code4 code3 code2 code1 code0 uluboost
cload5  code5 0 10f
cload4  code4 0 10f
cload3  code3 0 10f
cload2  code2 0 10f
cload1  code1 0 10f
cload0  code0 0 10f
cloadl  lock  0 10f
