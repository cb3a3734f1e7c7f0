* conv150  converter at Vin 150 mV, 16 cycles from EN
.param vin=0.15 ten=11.05u
.include $ROOT/benches/harvester.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/converter.tran
.include $ROOT/benches/converter.ctl
.end
