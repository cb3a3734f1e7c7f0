* dtedge  one MN turn-off per tracking code, dead-time error at 20 and 150 mV
.include $ROOT/benches/dtedge.inc

* tracking pairs of conv20 and conv150 at tt, with the legs that the decoder
* table in rtl/ulb_pkg.sv gives each code
.control
alterparam vin=0.02
alterparam code=1
alterparam legs=0
reset
run
write dtedge_20_a.raw lx vout vdd pg ng
alterparam code=2
alterparam legs=0
reset
run
write dtedge_20_b.raw lx vout vdd pg ng
alterparam vin=0.15
alterparam code=37
alterparam legs=6
reset
run
write dtedge_150_a.raw lx vout vdd pg ng
alterparam code=38
alterparam legs=7
reset
run
write dtedge_150_b.raw lx vout vdd pg ng
.endc
.end
