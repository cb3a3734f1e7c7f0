* ============================================================================
* converter.ctl  saved vectors and raw file of the converter benches
* ============================================================================

.save v(lx) v(stor) v(vin) v(vdd) v(clk) v(en) v(lock) v(non)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.pg) v(xdut.ng) v(xdut.xdamp.g) v(xdut.run)
+ i(vil) i(viout) i(vivdd)
+ @m.xdut.xpsw.xmp.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xnsw.xmn.msky130_fd_pr__nfet_01v8[id]

.control
run
rusage time
rusage tranpoints
let lx = v(lx)
let vout = v(stor)
let vin = v(vin)
let vdd = v(vdd)
let pg = v(xdut.pg)
let ng = v(xdut.ng)
let dampg = v(xdut.xdamp.g)
let il = i(vil)
let iout = i(viout)
let ivdd = i(vivdd)
let clk = v(clk)
let en = v(en)
let lock = v(lock)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
let imp = @m.xdut.xpsw.xmp.msky130_fd_pr__pfet_01v8_hvt[id]
let imn = @m.xdut.xnsw.xmn.msky130_fd_pr__nfet_01v8[id]
write conv.raw lx vout vin vdd pg ng dampg il iout ivdd clk en lock code0 code1 code2 code3 code4 code5 imp imn
.endc
