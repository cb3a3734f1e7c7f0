ulb_tmr on-time bench
* ============================================================================
* tmr.sp  on-time, step, one-shot and supply current of ulb_tmr
* ============================================================================

* Six timer cycles 20 us apart, one code each, with the code set 2 us before
* pon as the controller does. The supply current is taken over the last
* cycle, at code 63. The bias starts 10 us ahead of the first en, because
* ulb_bias still creeps for some microseconds after its enable.
.param ben=1 ten=1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vddt  vddt  0  {vdd}
Vben  ben   0  pwl(0 0 0.1u 0 {0.1u + 1n} {ben * vdd})

xbias ben bready ibd ib vdd 0  ulb_bias
xmd   ibd   ibd  0    0    sky130_fd_pr__nfet_01v8  W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Timer inputs from kit inverters
* ----------------------------------------------------------------------------
Venb  enb   0  pwl(0 {vdd} 10u {vdd} 10.0001u {vdd*(1-ten)} 11.5u {vdd*(1-ten)} 11.5001u {vdd} 30u {vdd} 30.0001u {vdd*(1-ten)} 31.5u {vdd*(1-ten)} 31.5001u {vdd} 50u {vdd} 50.0001u {vdd*(1-ten)} 51.5u {vdd*(1-ten)} 51.5001u {vdd} 70u {vdd} 70.0001u {vdd*(1-ten)} 71.5u {vdd*(1-ten)} 71.5001u {vdd} 90u {vdd} 90.0001u {vdd*(1-ten)} 91.5u {vdd*(1-ten)} 91.5001u {vdd} 110u {vdd} 110.0001u {vdd*(1-ten)} 111.5u {vdd*(1-ten)} 111.5001u {vdd})
xen   enb 0 0 vdd vdd en  sky130_fd_sc_hd__inv_2
Vponb ponb  0  pwl(0 {vdd} 11u {vdd} 11.0001u 0 11.4u 0 11.4001u {vdd} 31u {vdd} 31.0001u 0 31.4u 0 31.4001u {vdd} 51u {vdd} 51.0001u 0 51.4u 0 51.4001u {vdd} 71u {vdd} 71.0001u 0 71.4u 0 71.4001u {vdd} 91u {vdd} 91.0001u 0 91.4u 0 91.4001u {vdd} 111u {vdd} 111.0001u 0 111.4u 0 111.4001u {vdd})
xpon  ponb 0 0 vdd vdd pon  sky130_fd_sc_hd__inv_2

* codes 0, 1, 2, 31, 32 and 63, inverted
Vc0   c0b   0  pwl(0 {vdd*1} 29u {vdd*1} 29.001u {vdd*0} 49u {vdd*0} 49.001u {vdd*1} 69u {vdd*1} 69.001u {vdd*0} 89u {vdd*0} 89.001u {vdd*1} 109u {vdd*1} 109.001u {vdd*0})
Vc1   c1b   0  pwl(0 {vdd*1} 49u {vdd*1} 49.001u {vdd*0} 89u {vdd*0} 89.001u {vdd*1} 109u {vdd*1} 109.001u {vdd*0})
Vc2   c2b   0  pwl(0 {vdd*1} 69u {vdd*1} 69.001u {vdd*0} 89u {vdd*0} 89.001u {vdd*1} 109u {vdd*1} 109.001u {vdd*0})
Vc3   c3b   0  pwl(0 {vdd*1} 69u {vdd*1} 69.001u {vdd*0} 89u {vdd*0} 89.001u {vdd*1} 109u {vdd*1} 109.001u {vdd*0})
Vc4   c4b   0  pwl(0 {vdd*1} 69u {vdd*1} 69.001u {vdd*0} 89u {vdd*0} 89.001u {vdd*1} 109u {vdd*1} 109.001u {vdd*0})
Vc5   c5b   0  pwl(0 {vdd*1} 89u {vdd*1} 89.001u {vdd*0})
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
* Time step
* ----------------------------------------------------------------------------
* Sines on capacitors set the step where ngspice would step over an edge
* that the timer times itself: near 30 ps while the ramp nears th, near
* 0.1 ns over the rest of pon, near 0.3 ns over the bias kick at en and
* near 3 ns over the rest of en. At 200 ns steps th read up to 1 mV off
* after its settling from en, 0.25 ns of on-time. They set no breakpoints,
* which would cost about five points a nanosecond.
bstep step  0  v = v(pon)/v(vdd) * (1 - v(toff)/v(vdd)) * (sin(6.28318531*time/3n) + exp(-((v(xdut.ramp) - v(xdut.th))/0.02)**2) * sin(6.28318531*time/1n))
cstep step  0  1p
bwin  win   0  v = (1 - v(pon)/v(vdd)) * (v(en)/v(vdd) * sin(6.28318531*time/100n) + v(xdut.kick)/v(vdd) * sin(6.28318531*time/10n))
cwin  win   0  1p

.option method=gear

* ----------------------------------------------------------------------------
* On-time per code, then the one-shot with the bias off
* ----------------------------------------------------------------------------
.control
save v(pon) v(toff) v(vdd) i(Vddt)
tran 20p 130u 0 200n
rusage tranpoints
let ontime = vector(6)
let failed = 0
let k = 0
while k lt 6
  let tpon  = 0
  let ttoff = 0
  let from = 10.9u + k * 20u
  let to = from + 0.5u
  meas tran tpon  when v(pon)=0.5*v(vdd)  rise=1 from=$&from to=$&to
  meas tran ttoff when v(toff)=0.5*v(vdd) rise=1 from=$&from to=$&to
  if ttoff le tpon
    echo "ERROR: toff did not rise after pon in cycle $&k"
    let failed = 1
  end
  let ontime[k] = 1e9 * (ttoff - tpon)
  let k = k + 1
end

* A cycle without a toff edge would give a wrong step, so nothing is printed
if failed = 0
  let offset_ns   = ontime[0]
  let step01_ns   = ontime[1] - ontime[0]
  let step12_ns   = ontime[2] - ontime[1]
  let step3132_ns = ontime[4] - ontime[3]
  let step_ns     = (ontime[5] - ontime[0]) / 63
  let max_ns      = ontime[5]
  print offset_ns step01_ns step12_ns step3132_ns step_ns max_ns
end

* supply over the last cycle and with en low
meas tran qavg integ i(Vddt) from=109.9u to=129.9u
meas tran ioff avg i(Vddt) from=120u to=129u
let idd_avg_na = -1e9 * qavg / 20u
let idd_off_na = -1e9 * ioff
print idd_avg_na idd_off_na

* one-shot with the bias and en off
alterparam ben = 0
alterparam ten = 0
reset
tran 20p 12u 0 200n
let tpon  = 0
let ttoff = 0
meas tran tpon  when v(pon)=0.5*v(vdd)  rise=1
meas tran ttoff when v(toff)=0.5*v(vdd) rise=1
meas tran idis avg i(Vddt) from=5u to=10.9u
let idd_dis_na = -1e9 * idis
print idd_dis_na
if ttoff le tpon
  echo "ERROR: toff did not rise after pon with the bias off"
else
  let oneshot_ns = 1e9 * (ttoff - tpon)
  print oneshot_ns
end
.endc
.end
