* ============================================================================
* params_cycle.inc  locked 100 mV cycles for the model parameters
* ============================================================================

* The bench sets vin, tstart, period and cycles, and drives code[5:0] and
* sw[6:0] from sources that step 0.8 us before each NON. The bias runs from
* 0.2 us, and ulb_seq holds the damper until the first NON, so every active
* window starts at a NON rising edge as in the converter. The run ends
* 19.5 us after the last NON, so that every cycle has its idle part.
.param wfrom={tstart}
.func wrun() {v(run)}
.func wpon() {v(pon)}
.include $ROOT/benches/stepwindow.inc

* ----------------------------------------------------------------------------
* Harvester, inductor and storage node
* ----------------------------------------------------------------------------

vth     hv    0    {1.25*vin}
rth     hv    vin  100
cin     vin   0    10u
.ic v(vin)={vin}
vil     vin   lin  0
lind    lin   lr   10u
rind    lr    lx   0.3
cpad    lx    0    1p

vstore  store 0    {vdd}
rstore  store vout 0.1
vivdd   vout  vdd  0

* ----------------------------------------------------------------------------
* Bench drivers
* ----------------------------------------------------------------------------

* The drivers of NON, the bias enable, run and the code belong to the bench,
* so they run from their own supply and stay out of the measured current.
vdrv    vdrv  0    {vdd}
vnon    nons  0    pulse({vdd} 0 {tstart} 1n 1n {1u-1n} {period})
rnon    nons  noni 1k
xinon   noni  0 0 vdrv vdrv non  sky130_fd_sc_hd__inv_2
ven     ens   0    pwl(0 {vdd} 0.2u {vdd} {0.2u+1n} 0)
ren     ens   eni  1k
xien    eni   0 0 vdrv vdrv bias_en sky130_fd_sc_hd__inv_2
vrun    runs  0    pwl(0 {vdd} 1u {vdd} {1u+1n} 0)
rrun    runs  runi 1k
xirun   runi  0 0 vdrv vdrv run  sky130_fd_sc_hd__inv_2

* the controller's inputs on the comparator outputs
xlhi    cmphi    0 0 vdrv vdrv hiload    sky130_fd_sc_hd__inv_1
xlvalid cmpvalid 0 0 vdrv vdrv validload sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Blocks, each on its own supply ammeter
* ----------------------------------------------------------------------------

vibias  vdd   vbias  0
viseq   vdd   vseq   0
vinsw   vdd   vnsw   0
vidly   vdd   vdly   0
vitmr   vdd   vtmr   0
vicmp   vdd   vcmp   0
vidamp  vdd   vdamp  0

* The ground return of the pFET drivers carries the MP gate charge and the
* crowbar current drawn from VOUT, without MP's own current.
vipsw   pswvss 0     0

xbias bias_en ready ibd ibt vbias 0 ulb_bias
xseq  non run pg cmpvalid non_g noff pgok strobe clear damp act vseq 0 ulb_seq
xnsw  non_g pgok ng lx 0 vnsw 0 ulb_nsw
xdly  noff sw6 sw5 sw4 sw3 sw2 sw1 sw0 toff run act ibd pon pdrv vdly 0 ulb_dly
xtmr  pon act code5 code4 code3 code2 code1 code0 ibt toff vtmr 0 ulb_tmr
xpsw  pdrv pg lx vout pswvss ulb_psw
xcmp  lx vout strobe clear cmphi cmpvalid vcmp 0 ulb_cmp
xdamp damp lx vin vdamp 0 ulb_damp

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* KLU failed the first time step at tt on the block ammeters (timestep too
* small on a branch current), Sparse 1.3 does not. trtol and the 1 us
* maximum step are those of the dead-time bench.
.option trtol=3 sparse
.tran 0.1n {tstart+(cycles-1)*period+19.5u} 0 1u
.save v(lx) v(vout) v(vdd) v(pg) v(ng) v(non) v(strobe) i(vil)
.save i(vivdd) i(vibias) i(viseq) i(vinsw) i(vidly) i(vitmr) i(vicmp)
.save i(vidamp) i(vipsw)
