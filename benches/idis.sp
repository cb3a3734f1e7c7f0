idis  whole IP disabled, current from the storage node
* ============================================================================
* idis.sp  disabled current of uluboost from the storage node
* ============================================================================

.param vin=0.1 ten=1
.include $ROOT/spice/ulb_ctrl.spice
.include $ROOT/spice/uluboost.spice
.include $ROOT/benches/harvester.inc

* ----------------------------------------------------------------------------
* Inductor, storage node and ammeters
* ----------------------------------------------------------------------------
vil     vin   lin  0
lind    lin   lr   10u
rind    lr    lx   0.3
cpad    lx    0    1p

vstore  store 0    {vdd}
rstore  store stor 0.1
viout   vout  stor 0
vivdd   stor  vdd  0

* ----------------------------------------------------------------------------
* Clock and NON
* ----------------------------------------------------------------------------

* The clock and NON drivers belong to the bench, so they get their own supply
* and stay out of the measured current.
.param tclk=20u tnon=1u
vdrv    vdrv  0    {vdd}
vclk    clks  0    pulse({vdd} 0 1u 1n 1n {tclk/2-1n} {tclk})
rclk    clks  clki 1k
xiclk   clki  0 0 vdrv vdrv clk  sky130_fd_sc_hd__inv_2
vnon    nons  0    pulse({vdd} 0 1u 1n 1n {tnon-1n} {tclk})
rnon    nons  noni 1k
xinon   noni  0 0 vdrv vdrv non  sky130_fd_sc_hd__inv_2

xdut vout vdd 0 0 lx vin clk non en rstn lock code5 code4 code3 code2 code1 code0 uluboost
cload5  code5 0 10f
cload4  code4 0 10f
cload3  code3 0 10f
cload2  code2 0 10f
cload1  code1 0 10f
cload0  code0 0 10f
cloadl  lock  0 10f

* ----------------------------------------------------------------------------
* Analysis and figure
* ----------------------------------------------------------------------------

* Latches are set by the transient, never by the operating point. The average
* runs over one whole clock period, so the edges of CLK and NON inside the IP
* are counted.
.save i(viout) i(vivdd)
.tran 1n 42u 0 50n
.control
run
let istore = i(vivdd) - i(viout)
meas tran idd avg istore from=21u to=41u
let idd_na = idd * 1e9
print idd_na
.endc
.end
