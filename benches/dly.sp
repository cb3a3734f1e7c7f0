* dly  delay from noff rising to pdrv falling for 0 to 7 legs
.param legs=0
.param ton=1.1u

* supply, the block's own current through vidly
vsup    vdd   0    {vdd}
vidly   vdd   vddd 0

* bias current as ulb_bias gives it
iib     vdd   ib   100n

* noff, run and en through kit inverters, en 1 us ahead of noff as in a cycle
vnon    nons  0    pwl(0 {vdd} {ton} {vdd} {ton+1n} 0)
rnon    nons  noni 1k
xinon   noni  0 0 vdd vdd noff sky130_fd_sc_hd__inv_2
vrun    runs  0    0
xirun   runs  0 0 vdd vdd run  sky130_fd_sc_hd__inv_1
ven     ens   0    pwl(0 {vdd} 0.1u {vdd} {0.1u+1n} 0)
ren     ens   eni  1k
xien    eni   0 0 vdd vdd en   sky130_fd_sc_hd__inv_1
vtoff   toff  0    0

* legs as the decoder sets them
vs0 sw0 0 {vdd*(legs>0)}
vs1 sw1 0 {vdd*(legs>1)}
vs2 sw2 0 {vdd*(legs>2)}
vs3 sw3 0 {vdd*(legs>3)}
vs4 sw4 0 {vdd*(legs>4)}
vs5 sw5 0 {vdd*(legs>5)}
vs6 sw6 0 {vdd*(legs>6)}

xdly noff sw6 sw5 sw4 sw3 sw2 sw1 sw0 toff run en ib pon pdrv vddd 0 ulb_dly

* first two stages of ulb_psw and the MP gate
xmn1 p1 pdrv 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp1 p1 pdrv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2 pg p1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=35.48 ps=47.31
xmp2 pg p1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=80 nf=16 ad=11.6 as=12.33 pd=94.64 ps=100.56
cpg  pg 0 2p

* The steps are tens of ps, so a 25 ps time-point grid covers the edge.
vgrid   grid  0    pulse(0 1m {ton} 20p 20p 10p 50p)
rgrid   grid  0    1meg

.tran 0.1n {ton+20n} 0 20n
.save v(noff) v(pdrv) v(vdd)

.control
let k = 0
let dly = vector(8)
while k < 8
  alterparam legs = $&k
  reset
  run
  let half = v(vdd)[0]/2
  meas tran t_d trig v(noff) val=$&half rise=1 targ v(pdrv) val=$&half fall=1
  let dly[k] = t_d
  let k = k + 1
end

* smallest decrease from one leg count to the next
let k = 0
let stepmin = 1
while k < 7
  let step = dly[k] - dly[k+1]
  if step < stepmin
    let stepmin = step
  end
  let k = k + 1
end

let ns = dly*1e9
let d0 = ns[0]
echo dly0_ns = $&d0
let d1 = ns[1]
echo dly1_ns = $&d1
let d2 = ns[2]
echo dly2_ns = $&d2
let d3 = ns[3]
echo dly3_ns = $&d3
let d4 = ns[4]
echo dly4_ns = $&d4
let d5 = ns[5]
echo dly5_ns = $&d5
let d6 = ns[6]
echo dly6_ns = $&d6
let d7 = ns[7]
echo dly7_ns = $&d7
let ps = stepmin*1e12
echo step_min_ps = $&ps
.endc
.end
