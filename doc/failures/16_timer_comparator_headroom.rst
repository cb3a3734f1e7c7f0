=====================================
Timer comparator tripping at pon
=====================================

Two comparator changes made the timer trip within 2 ns of pon at low codes
(scratch transients of the rework at tt, schematic, 2026-12-22). With a
pfet_01v8_lvt input pair, codes 0 to 2 all gave 1.4 ns, because at a
common mode near 0 V the pair's tail sat only about 0.1 V above the NMOS
mirror diode, and the pair had no drain-source voltage left. With the
boost switched onto a tail that carried no standby current, the tail
stepped up at pon and its coupling through the input gates lifted the ramp
by 10 to 15 mV, which is more than the code-0 threshold.

Fix: the input pair is pfet_01v8 over an lvt NMOS mirror. A 1 uA standby
tail from a poly resistor runs through the whole active window, so the boost
at pon moves the tail only a little, and the standby current is taken from
VDD rather than from ib so that the tail swing cannot reach the bias chain.
A wider pair (W 4) was faster but brought the kick back (step from code 0
to 1 of 1.25 ns at tt), so W 2 was kept.
