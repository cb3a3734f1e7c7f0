* idis  whole IP disabled, current from the storage node
.param vin=0.1 ten=1
.include $ROOT/benches/harvester.inc
.include $ROOT/benches/converter.inc
.save v(stor) i(viout) i(vivdd)

* latches settle from a transient, never from the operating point
.tran 1n 62u 0 50n
.control
run
let istore = i(vivdd) - i(viout)
meas tran idd avg istore from=41u to=61u
let idd_na = idd*1e9
print idd_na
.endc
.end
