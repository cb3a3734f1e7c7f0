=========================================
Reworked timer silent after one cycle
=========================================

A rework of ulb_tmr met its block targets in benches/tmr.sp, where every
code starts from a fresh transient: an average step of 2.04 to 2.07 ns at
all three corners and a code-0 on-time of 4.8 ns at tt (6.2 ns at ss_cold).
In the converter at 150 mV and tt the first switching cycle ended at
+2.5 mA, but in every later cycle MP stayed on until the 250 ns one-shot and
turned off at about -21 mA. A state of the reworked timer is not restored
while the active window is low, which the single-cycle bench cannot see.

Fix: the first-cut timer, which fires in every cycle at all three corners in
the converter runs, stays in the product, and its block rows stay in
signoff/pending. The rework needs a multi-cycle timer bench before it can
replace it.
