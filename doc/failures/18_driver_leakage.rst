=========================================
First driver pull-ups leak at ff_hot
=========================================

With EN low at ff_hot the whole IP drew 604 nA, of which 367 nA flowed
into ulb_psw and 183 nA into ulb_nsw (134 nA, 84 nA and 42 nA at ff, 2.0 V,
37 C). Nearly all of it was one device in each block. XMP1 of ulb_psw
(pfet_01v8, W 14) leaked 363 nA and XMP1 of ulb_nsw (pfet_01v8, W 7) leaked
183 nA. Both are off in idle with 2.0 V across them, and the current
returned through the XMN1 below them. Every other device of the two blocks
drew under 7 nA. The figures are device drain currents from a scratch copy
of the disabled-current testbench with the cells of commit b75e36b
(``signoff sim build/scratch/leak/leak_h3.toml leakdev --corner ff_hot``,
2026-12-22).

A single-device run at ff, 2.0 V and 70 C (W 7, gate at the source) showed
why. The plain pfet_01v8 at L 0.15 leaks 185 nA, against 0.5 pA at L 0.25
and 12 pA for the pfet_01v8_hvt at L 0.15. The off nFETs of the same
drivers leak about 0.05 nA/um, so no nFET needed a change.

Fix: both XMP1 are pfet_01v8_hvt. XMP1 of ulb_nsw keeps W 7 because it
only sets the MN turn-on edge, and its gate load on ad stays the same.
XMP1 of ulb_psw pulls p1 up for the MP turn-on, so it was widened to W 20,
which matches the drive of the plain W 14 (the hvt device gives about 0.7
of the current at equal size). The table below compares the disabled
current with EN low before and after the change, with the cells of b75e36b
and the same scratch testbench (``leak_h3.toml`` and ``leak_h3a.toml``,
2026-12-22).

================== ========== ========== ============== ==============
Condition          IP before  IP after   ulb_psw after  ulb_nsw after
================== ========== ========== ============== ==============
tt                 3.8 nA     1.4 nA     0.04 nA        0.02 nA
ss_cold            0.5 nA     0.5 nA     0.00 nA        0.01 nA
ss_hot             5.5 nA     2.6 nA     0.23 nA        0.05 nA
ff, 2.0 V, 37 C    134 nA     8.3 nA     0.38 nA        0.04 nA
ff_hot             604 nA     31.8 nA    3.6 nA         0.43 nA
================== ========== ========== ============== ==============

The gate-on of MP moved by at most 0.016 ns and the MN turn-off by at most
0.011 ns (earlier) at every corner and both input voltages, so the dead
time changed by at most 0.026 ns. Note that the 20 mV edge of the
dead-time bench can only be compared on a finer time step than its own.
With the cells of 54fbb22, changing only the 200 ns maximum step over the
1 us on-time to 190 ns moved the 0-leg gate-on by 0.036 ns at ss_cold, and
the bench showed shifts of up to 0.26 ns between netlists that differed
in the MN turn-on edge alone. With a 20 ns maximum step and a 0.2 ns
period of the step window the gate-on settled within 2 ps. The edge
times above come from the deck of the dead-time bench rerun with those
two settings (``build/scratch/leak/fine/fine2.sh``, cells of b75e36b,
2026-12-22).
