=========================================
Reworked timer silent after one cycle
=========================================

A rework of ulb_tmr met its block targets in benches/tmr.sp (schematic,
three corners, 2026-12-22), where every
code starts from a fresh transient: an average step of 2.04 to 2.07 ns at
all three corners and a code-0 on-time of 4.8 ns at tt (6.2 ns at ss_cold).
In the converter at 150 mV and tt the first switching cycle ended at
+2.5 mA, but in every later cycle MP stayed on until the 250 ns one-shot and
turned off at about -21 mA. A multi-cycle scratch bench of the reworked
timer fired on time in every cycle with a clean enable, and reproduced the
failure (229 ns, the one-shot) when a 2 ns low pulse was added to the
enable at the NON fall. That pulse is the runt described in the note on the
active window, which the first-cut timer rides through.

Fix: the runt is removed in ulb_seq. The first-cut timer, which fires in
every cycle at all three corners in the converter runs, stays in the
product for now, and its block rows stay in signoff/pending. The rework was
not run again in the converter, and it needs a multi-cycle timer bench
before it can replace the first cut.

The second rework (n+ diffusion threshold, gate-oxide ramp, unit-cell DAC,
rail ties while en is low) was run in benches/tmrcycles.sp, five
consecutive cycles with act from ulb_seq and pon from the on-latch, and
fired on the trip in every cycle at tt, ss_cold, ss_hot and ff_hot, with
a spread of at most 0.66 ns over the five cycles (``signoff sim
build/scratch/tmr/tmr.toml tmrcycles --corner tt,ss_cold,ss_hot,ff_hot
-j 2``, schematic, 2026-12-22).
