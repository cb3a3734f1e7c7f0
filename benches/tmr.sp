ulb_tmr on-time bench
* ============================================================================
* tmr.sp  on-time, step, one-shot and supply current of ulb_tmr
* ============================================================================

* The bias starts 10 us ahead of en, because ulb_bias still creeps for some
* microseconds after its own enable.
.param code=0 ben=1 ten=1 tgrid=11u
.param t0=10u enw=1.5u ponw=400n per=20u

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vddt  vddt  0  {vdd}
Vben  ben   0  pwl(0 0 0.1u 0 {0.1u + 1n} {ben * vdd} 53u {ben * vdd} {53u + 1n} 0)

xbias ben bready ibd ib vdd 0  ulb_bias
xmd   ibd   ibd  0    0    sky130_fd_pr__nfet_01v8  W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Timer inputs from kit inverters
* ----------------------------------------------------------------------------
Venb  enb   0  pulse({vdd} {vdd * (1 - ten)} {t0} 0.1n 0.1n {enw} {per})
xen   enb 0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
Vponb ponb  0  pulse({vdd} 0 {t0 + 1u} 0.1n 0.1n {ponw} {per})
xpon  ponb 0 0 vdd vdd pon  sky130_fd_sc_hd__inv_2

Vc0   c0b   0  {vdd * (1 - (code - 2 * floor(code / 2)))}
Vc1   c1b   0  {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))}
Vc2   c2b   0  {vdd * (1 - (floor(code / 4) - 2 * floor(code / 8)))}
Vc3   c3b   0  {vdd * (1 - (floor(code / 8) - 2 * floor(code / 16)))}
Vc4   c4b   0  {vdd * (1 - (floor(code / 16) - 2 * floor(code / 32)))}
Vc5   c5b   0  {vdd * (1 - floor(code / 32))}
xc0   c0b 0 0 vdd vdd code0  sky130_fd_sc_hd__inv_1
xc1   c1b 0 0 vdd vdd code1  sky130_fd_sc_hd__inv_1
xc2   c2b 0 0 vdd vdd code2  sky130_fd_sc_hd__inv_1
xc3   c3b 0 0 vdd vdd code3  sky130_fd_sc_hd__inv_1
xc4   c4b 0 0 vdd vdd code4  sky130_fd_sc_hd__inv_1
xc5   c5b 0 0 vdd vdd code5  sky130_fd_sc_hd__inv_1

xdut  pon en code5 code4 code3 code2 code1 code0 ib toff vddt 0  ulb_tmr
xload toff 0 0 vdd vdd toffb  sky130_fd_sc_hd__inv_2
Cw    toff  0  3f

* ----------------------------------------------------------------------------
* Time grid
* ----------------------------------------------------------------------------
* The repeating corners force a point every 0.5 ns from tgrid to the end of
* the run, because ngspice steps over the self-timed trip without them.
Vgrid grid  0  pwl(0 0 0.25n 1m 0.5n 0) td={tgrid} r=0
Rgrid grid  0  1meg

.option method=gear

* ----------------------------------------------------------------------------
* On-time per code, then the one-shot with the bias off
* ----------------------------------------------------------------------------
.control
save v(pon) v(toff) v(vdd) i(Vddt)
let ontime = vector(7)
compose codes values 0 1 2 31 32 63 0
let k = 0
let failed = 0
while k lt 7
  let c = codes[k]
  alterparam code = $&c
  if k = 6
    alterparam ben = 0
    alterparam ten = 0
  end
  reset
  tran 20p 11.42u 10.9u 20n
  let tpon  = 0
  let ttoff = 0
  meas tran tpon  when v(pon)=0.5*v(vdd) rise=1
  meas tran ttoff when v(toff)=0.5*v(vdd) rise=1 from=11u
  if ttoff le tpon
    echo "ERROR: toff did not rise after pon for run $&k"
    let failed = 1
  end
  let ontime[k] = 1e9 * (ttoff - tpon)
  let k = k + 1
end

* A run without a toff edge would give a wrong step, so nothing is printed
if failed = 0
  let offset_ns   = ontime[0]
  let step01_ns   = ontime[1] - ontime[0]
  let step12_ns   = ontime[2] - ontime[1]
  let step3132_ns = ontime[4] - ontime[3]
  let step_ns     = (ontime[5] - ontime[0]) / 63
  let max_ns      = ontime[5]
  let oneshot_ns  = ontime[6]
  print offset_ns step01_ns step12_ns step3132_ns step_ns max_ns oneshot_ns
end

* ----------------------------------------------------------------------------
* Timer supply over a 20 us cycle at code 27, then idle and disabled
* ----------------------------------------------------------------------------
alterparam code = 27
alterparam ben = 1
alterparam ten = 1
alterparam enw = 1.1u
alterparam ponw = 60n
alterparam tgrid = 100u
reset
tran 1n 70u 0 200n
meas tran qavg integ i(Vddt) from=29.9u to=49.9u
meas tran ioff avg i(Vddt) from=38u to=49u
meas tran idis avg i(Vddt) from=60u to=70u
let idd_avg_na = -1e9 * qavg / 20u
let idd_off_na = -1e9 * ioff
let idd_dis_na = -1e9 * idis
print idd_avg_na idd_off_na idd_dis_na
.endc
.end
