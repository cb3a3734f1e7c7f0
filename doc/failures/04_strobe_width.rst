===============================
Strobe too early and too short
===============================

A single dlygate4sd3_1 delays about 0.45 ns at tt, so the first strobe came
0.5 ns after the MP gate crossed mid-rail and lasted 0.43 ns.

Fix: four cells set the delay and four more the width, which gives 1.65 ns
and 1.56 ns at tt (seq scratch run, schematic,
2026-12-22).
