* ============================================================================
* dtedge.inc  one MN turn-off in the state of a locked cycle
* ============================================================================

* The bench sets vin, code and legs. The bias has run for 20 us when NON
* rises, and the last decision holds the damper on until then, so the
* active window and the leg bias start at the NON rising edge as in the
* converter. The run stops 15 ns after NON falls, once MP has gated on.
.param tstart=21u
.param wfrom={tstart}
.func wrun() {v(run)}
.func wpon() {v(pon)}
.include $ROOT/benches/stepwindow.inc

* harvester, inductor and pad as in the converter benches
vth     hv    0    {1.25*vin}
rth     hv    vin  100
cin     vin   0    10u
.ic v(vin)={vin}
lind    vin   lr   10u
rind    lr    lx   0.3
cpad    lx    0    1p

* storage node and supply
vstore  store 0    {vdd}
rstore  store vout 0.1
vivdd   vout  vdd  0

* NON, bias enable, run and the last decision through kit inverters
vnon    nons  0    pwl(0 {vdd} {tstart} {vdd} {tstart+1n} 0 {tstart+1u} 0 {tstart+1u+1n} {vdd})
rnon    nons  noni 1k
xinon   noni  0 0 vdd vdd non  sky130_fd_sc_hd__inv_2
ven     ens   0    pwl(0 {vdd} 0.2u {vdd} {0.2u+1n} 0)
ren     ens   eni  1k
xien    eni   0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2
vrun    runs  0    pwl(0 {vdd} 1u {vdd} {1u+1n} 0)
rrun    runs  runi 1k
xirun   runi  0 0 vdd vdd run  sky130_fd_sc_hd__inv_2
vval    vals  0    pwl(0 {vdd} 10u {vdd} {10u+1n} 0 {tstart+1u} 0 {tstart+1u+1n} {vdd})
rval    vals  vali 1k
xival   vali  0 0 vdd vdd cvalid sky130_fd_sc_hd__inv_2

* code and leg switches as the controller sets them
vc5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vs0 sw0 0 {vdd*(legs>0)}
vs1 sw1 0 {vdd*(legs>1)}
vs2 sw2 0 {vdd*(legs>2)}
vs3 sw3 0 {vdd*(legs>3)}
vs4 sw4 0 {vdd*(legs>4)}
vs5 sw5 0 {vdd*(legs>5)}
vs6 sw6 0 {vdd*(legs>6)}

* the converter's blocks around the delay element, the comparator and the
* damper as loads on LX
xbias bias_en ready ibd ibt vdd 0 ulb_bias
xseq  non run pg cvalid non_g noff pgok strobe clear damp act vdd 0 ulb_seq
xnsw  non_g pgok ng lx 0 vdd 0 ulb_nsw
xdly  noff sw6 sw5 sw4 sw3 sw2 sw1 sw0 toff run act ibd pon pdrv vdd 0 ulb_dly
xtmr  pon act code5 code4 code3 code2 code1 code0 ibt toff vdd 0 ulb_tmr
xpsw  pdrv pg lx vout 0 ulb_psw
xcmp  lx vout strobe clear cmphi cmpvalid vdd 0 ulb_cmp
xdamp damp lx vin vdd 0 ulb_damp

* ngspice's default trtol of 7 let the 20 mV dead time read up to 0.9 ns
* early (ff_hot). The converter runs at 1, forced by its d_cosim device,
* but here 1 costs over 2,100 points an edge, and 3 stays within 0.04 ns of
* a 0.2 ns-sine reference at every corner.
.option trtol=3
* the bias history before NON rises needs no 200 ns step, so 1 us
.tran 0.1n {tstart+1u+15n} 0 1u
.save v(lx) v(vout) v(vdd) v(pg) v(ng)
