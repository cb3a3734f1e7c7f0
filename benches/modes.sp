* modes  disable near NON, EN glitch, reset in the wind-down, Vin step from 0

* harvester at 1 ohm so that Vin steps within a cycle
vth     hv    0    pwl(0 0 100u 0 100.1u 25m)
rth     hv    vin  1
cin     vin   0    10u
.ic v(vin)=0

* EN: on, off 50 ns before a NON edge, a 10 us glitch, on again, off with
* RST_N asserted before run has fallen
ven     ens   0    pwl(0 {vdd} 11.05u {vdd} 11.051u 0 200.95u 0 200.951u {vdd}
+                      236u {vdd} 236.001u 0 246u 0 246.001u {vdd}
+                      311.05u {vdd} 311.051u 0 373u 0 373.001u {vdd})
ren     ens   eni  1k
xien    eni   0 0 vdd vdd en   sky130_fd_sc_hd__inv_2
vrst    rsts  0    pwl(0 {vdd} 0.5u {vdd} 0.501u 0 376u 0 376.001u {vdd} 378u {vdd} 378.001u 0)
rrst    rsts  rsti 1k
xirst   rsti  0 0 vdd vdd rstn sky130_fd_sc_hd__inv_2

.include $ROOT/benches/converter.inc

.save v(stor) v(vdd) v(non) v(xdut.pg) v(xdut.ng) v(xdut.run)
.param wfrom=11u
.func wrun() {v(xdut.run)}
.func wpon() {v(xdut.pon)}
.include $ROOT/benches/stepwindow.inc

* charge tolerance as in converter.tran
.option chgtol=5e-14
.tran 1n 400u 0 200n

.control
run
rusage time
rusage tranpoints
let vout = v(stor)
let pg = v(xdut.pg)
let ng = v(xdut.ng)
let run = v(xdut.run)
let non = v(non)
write modes.raw vout vdd pg ng run non
.endc
.end
