ulb_bias start-up bench
* ============================================================================
* bias.sp  start-up, ready flag and supply current of ulb_bias
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, enable and loads
* ----------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Ven   en   0  pulse(0 {vdd} 1u 1n 1n 1 2)

xdut  en ready ibd ibt vdd 0  ulb_bias

Vmd   ibd  nd  0
xmd   nd   nd  0    0    sky130_fd_pr__nfet_01v8  W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmt   pt   ibt 0
xmt   pt   pt  vdd  vdd  sky130_fd_pr__pfet_01v8  W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload ready 0 0 vdd vdd readyb  sky130_fd_sc_hd__inv_1

* Trapezoidal integration leaves a slow error on the source currents here,
* so the steady-state figures are taken with Gear.
.option method=gear

* ----------------------------------------------------------------------------
* Analyses and figures
* ----------------------------------------------------------------------------
.control
tran 5n 60u uic
let ten     = 1u + 0.5n
let ibd     = i(Vmd)
let ibt     = i(Vmt)
let npts    = length(ibd)
let final   = ibd[npts - 1]
let ibd_na  = 1e9 * final
let ibt_na  = 1e9 * ibt[npts - 1]
let idd     = -i(Vdd)
let idd_na  = 1e9 * idd[npts - 1]

* settling to the 5% band
if final < 20n
  echo "ERROR: ibd at the end of the run is below 20 nA, the bias did not start"
else
  let outside   = abs(ibd - final) gt 0.05 * final
  let tlast     = vecmax(time * outside)
  let settle_us = 1e6 * (tlast - ten)
  print settle_us
end

* ready rise, margin and drops

* Points with ready low are pushed 1 s past the run, so the least time left
* is the first rise, and a ready that never rose gives more than 1 s.
let rdy    = v(ready) gt 0.5 * v(vdd)
let tfirst = vecmin(time + 1 * (1 - rdy))
if tfirst > 1
  echo "ERROR: ready never rose"
else
  if final < 20n
    echo "ERROR: ready rose with the bias off"
  else
    let atrise      = vecmax(ibd * (time eq tfirst))
    let ready_frac  = atrise / final
    let ready_us    = 1e6 * (tfirst - ten)
    let falls       = rdy[0, npts - 2] * (1 - rdy[1, npts - 1])
    let ready_drops = mean(falls) * length(falls)
    print ready_frac ready_drops ready_us
  end
end

print ibd_na ibt_na idd_na
.endc
.end
