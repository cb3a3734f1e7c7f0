* reference20  converter at Vin 20 mV, 0.1 ns grid and 10 ns maximum step
.param vin=0.02 ten=11.05u
.include $ROOT/benches/harvester.inc
.include $ROOT/benches/converter.inc
.include $ROOT/build/reference/refgrid.inc
.tran 1n {ten+16*tclk} 0 10n
.include $ROOT/benches/converter.ctl
.end
