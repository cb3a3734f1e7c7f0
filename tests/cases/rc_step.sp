RC step response for the raw file reader tests
* ============================================================================
* rc_step.sp  RC step for the raw file reader tests
* ============================================================================

vin in  0 pulse(0 1 1u 10n 10n 5u 10u)
r1  in  out 1k
c1  out 0   1n

.control
tran 50n 12u
write rc_binary.raw v(out) v(in)
set wr_singlescale
set numdgt=15
wrdata rc_table.txt v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out) v(in)
.endc

.end
