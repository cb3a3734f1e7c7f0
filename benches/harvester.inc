* ============================================================================
* harvester.inc  harvester, enable and reset of the measured converter runs
* ============================================================================

* harvester, Vth behind 100 ohm into 10 uF, held at Vin for the operating point
vth     hv    0    {1.25*vin}
rth     hv    vin  100
cin     vin   0    10u
.ic v(vin)={vin}

* enable just after a clock fall, the slowest phase for lock; reset released first
ven     ens   0    pwl(0 {vdd} {ten} {vdd} {ten+1n} 0)
ren     ens   eni  1k
xien    eni   0 0 vdd vdd en   sky130_fd_sc_hd__inv_2
vrst    rsts  0    pwl(0 {vdd} 0.5u {vdd} {0.5u+1n} 0)
rrst    rsts  rsti 1k
xirst   rsti  0 0 vdd vdd rstn sky130_fd_sc_hd__inv_2
