=====================================================
Agreement of the dead-time bench with the converter
=====================================================

1. Comparison
=============

The dead-time bench (dtedge) runs one MN turn-off for each leg setting of
the two codes that each corner's converter tracks between after lock
(benches/dtedge.codes), and its mismatch rows stand in for the converter
under mismatch. It must therefore give the dead-time error of conv20 and
conv150 within 0.1 ns at every corner. The converter figure is the range
of the per-cycle dead-time error over the locked cycles (cycles 9 to 15).
Every code that the converters track at 20 mV decodes to M0 alone, and
every code at 150 mV (32 to 45) to six legs, so the bench runs one edge for
each Vin and both codes of a pair give the same edge.

2. Sign-off settings
====================

The table below compares the two benches in the full sign-off run of
commit 154f3f9 (``signoff run signoff/uluboost.toml``, 2026-12-23, conv20,
conv150 and dtedge at tt, ss_cold, ss_hot and ff_hot, the dead-time bench
with nominal samples). Differences are the bench minus the converter, in
ns, and those outside 0.1 ns are marked with an asterisk.

========= ============== ================= ================== ============== ================= =================
Corner    dtedge 20 mV   conv20            Difference         dtedge 150 mV  conv150           Difference
========= ============== ================= ================== ============== ================= =================
tt        +0.630         +0.794 to +0.815  -0.16 to -0.19 *   +0.063         +0.079 to +0.081  -0.02
ss_cold   +1.354         +1.654 to +1.674  -0.30 to -0.32 *   -0.094         -0.050 to -0.044  -0.04 to -0.05
ss_hot    +0.398         +0.669 to +0.685  -0.27 to -0.29 *   +0.044         +0.080 to +0.082  -0.04
ff_hot    -0.338         +0.608 to +0.618  -0.95 to -0.96 *   +0.222         +0.216 to +0.218  +0.00 to +0.01
========= ============== ================= ================== ============== ================= =================

At 150 mV the benches agree within 0.05 ns. At 20 mV they do not, because
the bench ran at ngspice's default trtol of 7 while the converter runs at
1, and the 20 mV edge did not converge at 7 (doc/time_step.rst, section 3,
and doc/failures/24_dead_time_step.rst). At ff_hot conv150 walked down from
code 40 to 34 after a wrong search decision, but these codes all decode to
six legs as well.

3. New step settings
====================

With the two new sines of the step window and the dead-time bench at trtol
3 (doc/time_step.rst, section 3), the bench was run at every corner
(``signoff sim build/scratch/dt20.toml final --corner CORNER --samples 0``,
a scratch copy of the bench with the new benches/dtedge.inc and the
proposed step window, cells of 154f3f9, 2026-12-23). conv20 was run again
with the new step window at ss_cold and ff_hot only (``signoff sim
build/scratch/dt20.toml conv20hn --corner CORNER``, same day), and conv150
at ss_cold only (bench conv150p, same day). The table below compares the
bench with these converter runs where they exist and with the sign-off
runs of section 2 elsewhere.

========= ============== ================= ================== ============== ================= =================
Corner    dtedge 20 mV   conv20            Difference         dtedge 150 mV  conv150           Difference
========= ============== ================= ================== ============== ================= =================
tt        +0.809         +0.794 to +0.815  -0.01 to +0.02     +0.081         +0.079 to +0.081  +0.00
ss_cold   +1.717         +1.765 to +1.770  -0.05              -0.052         -0.028 to -0.023  -0.02 to -0.03
ss_hot    +0.679         +0.669 to +0.685  -0.01 to +0.01     +0.082         +0.080 to +0.082  +0.00
ff_hot    +0.567         +0.631 to +0.639  -0.06 to -0.07     +0.219         +0.216 to +0.218  +0.00
========= ============== ================= ================== ============== ================= =================

The converter figures at tt and ss_hot, and those of conv150 at ff_hot,
come from the sign-off settings. These read 0.02 to 0.1 ns early at 20 mV
(conv20 moved by +0.02 ns at ff_hot and +0.10 ns at ss_cold with the new
window) and 0.02 ns early at 150 mV (conv150 at ss_cold). Every
difference measured with both benches on the new settings lies within
0.1 ns, and the largest is 0.07 ns at ff_hot. The bench itself lies within 0.03 ns of its
reference at 20 mV and 0.04 ns at 150 mV. The comparison at tt and ss_hot,
and at ff_hot for 150 mV, still needs converter runs with the new window.

4. Sign-off run on the new settings
===================================

The full sign-off of commit 259763f ran both benches with the new step
settings at every corner (``.ci/run`` in a fresh clone, 2026-12-23). The
converters there also carry the hold cells of ulb_cmp, the damper interlock
and the 250 ns controller output delay, chgtol 5e-14 C and KLU. The
dead-time bench ran at trtol 3 with the default chgtol, as section 3
describes. The table below gives the bench minus the converter, in ns.

========= ============== ================= ================== ============== ================= =================
Corner    dtedge 20 mV   conv20            Difference         dtedge 150 mV  conv150           Difference
========= ============== ================= ================== ============== ================= =================
tt        +0.809         +0.865 to +0.872  -0.06              +0.080         +0.081 to +0.088  -0.00 to -0.01
ss_cold   +1.716         +1.733 to +1.762  -0.02 to -0.05     -0.049         -0.044 to -0.023  -0.01 to -0.03
ss_hot    +0.679         +0.756 to +0.763  -0.08              +0.082         +0.085 to +0.091  -0.00 to -0.01
ff_hot    +0.568         +0.632 to +0.641  -0.06 to -0.07     +0.220         +0.227 to +0.232  -0.01
========= ============== ================= ================== ============== ================= =================

Every difference lies within 0.1 ns, and the bench reads 0.02 to 0.08 ns
early at 20 mV. After this run the bench's maximum step outside the window
was raised from 200 ns to 1 us, which moved its figures by at most
0.007 ns at every corner (scratch runs, same day).

5. Mismatch
===========

The 20 mV spread under mismatch fell with the new settings, but it is
still about twice the budget. The table below gives 30 samples of the
sign-off run and of scratch runs with the new settings (``signoff sim
build/scratch/dt20.toml final --corner CORNER --samples 30``, bench gAt3
with the same deck at tt, 2026-12-23), in ns. At ss_cold sample 13 gives
no 150 mV figure in either run, because MP conducts before LX reaches
0.3 Vout. Sample 26 had too few LX points to extrapolate in the sign-off
run and gives a figure with the new settings.

========= ========= ========= ========= ================ ========= ================
Corner    Settings  20 mV     20 mV     20 mV range      150 mV    150 mV range
                    mean      sigma                      sigma
========= ========= ========= ========= ================ ========= ================
tt        Sign-off  +0.500    0.395     +0.012 to +1.332 0.071     -0.140 to +0.235
tt        New       +0.954    0.264     +0.208 to +1.572 0.070     -0.129 to +0.255
ss_cold   Sign-off  +1.588    0.448     +0.503 to +2.812 0.114     -0.153 to +0.277
ss_cold   New       +1.910    0.397     +0.886 to +2.896 0.098     -0.106 to +0.250
ff_hot    Sign-off  -0.193    0.287     -0.374 to +1.089 0.042     +0.122 to +0.337
ff_hot    New       +0.687    0.232     +0.025 to +1.233 0.049     +0.100 to +0.356
========= ========= ========= ========= ================ ========= ================

At tt nine samples moved by 0.75 to 0.95 ns with the new settings and the
others by 0.17 to 0.41 ns, so in those nine the step had set the on-latch
early. At ff_hot 28 of the 30 sign-off samples sat between -0.37 and
-0.10 ns for the same reason. The remaining sigma of 0.23 to 0.40 ns is
mismatch against the 0.13 ns target. At ss_cold 9 of the 30 samples now
lie above the +2.0 ns limit at 20 mV (5 in the sign-off run). The bench
took up to 1,467 points an edge over the samples.

Since then the measurement fits a line from 0.1 Vout whenever fewer than
two LX points lie above 0.3 Vout before MP conducts, which is where a
150 mV setting aimed early will sit. On the 28 ss_cold samples at 150 mV
whose direct crossing is known, such a line through the points between
0.1 and 0.35 Vout reads the crossing 0.014 to 0.047 ns late, because LX
speeds up as the junction capacitance falls, so the dead time reads early
by that much. Samples 13 and 16 then read -0.21 and -0.24 ns (``signoff
sim signoff/uluboost.toml dtedge --corner ss_cold --samples 30`` on the
cells of commit 861878e, 2026-12-23, measured again from its raw files). Where MP's gate swing bends LX down just before it
conducts, so that a parabola through the window never reaches Vout while
LX still rises at half its mean slope or more, a line through the same
window is used. The 150 mV edge at tt (code 39, six legs) read -0.128 ns
that way in a scratch run on the cells of commit 1d8df1d (``signoff sim
signoff/uluboost.toml dtedge --corner tt --samples 0``, 2026-12-23).

6. Reworked bias, delay element and MN turn-off
===============================================

The bias, the delay element and the MN turn-off path were reworked on
2026-12-23, and the damper is now held from run low until the first NON,
so in the bench the active window no longer runs from 1 us to 10 us but
starts at NON as in a locked cycle. The table below compares the two
benches again in the CI run of commit 823be0b (``.ci/run`` in a fresh
clone, nominal samples), in ns, bench minus converter.

========= ============== ================= ================== ============== ================= =================
Corner    dtedge 20 mV   conv20            Difference         dtedge 150 mV  conv150           Difference
========= ============== ================= ================== ============== ================= =================
tt        +0.333         +0.377 to +0.386  -0.04 to -0.05     -0.208         -0.243 to -0.179  -0.03 to +0.04
ss_cold   +0.755         +0.783 to +0.792  -0.03 to -0.04     -0.020         -0.023 to -0.021  +0.00
ss_hot    +0.868         +0.927 to +0.934  -0.06 to -0.07     -0.135         -0.131 to -0.126  -0.00 to -0.01
ff_hot    +0.205         +0.266 to +0.277  -0.06 to -0.07     -0.044         -0.041 to -0.033  -0.00 to -0.01
========= ============== ================= ================== ============== ================= =================

Every difference is within 0.1 ns. The bench reads 0.03 to 0.07 ns early
at 20 mV, as before. conv20 tracks codes 1 and 2 at ss_cold and ss_hot
and 2 and 3 at tt and ff_hot, and conv150 tracks 38 and 39 (tt), 43 and
44 (ss_cold), 32 and 33 (ss_hot) and 33 and 34 (ff_hot), which decode to
M0 alone and to six legs. Under mismatch, the 30 samples of the same CI
run give a 20 mV sigma of 0.098 ns at tt, 0.113 ns at ss_cold and 0.095 ns
at ff_hot, against 0.13 ns, and a 150 mV sigma of 0.052 to 0.056 ns. Every
sample lies inside both windows: +0.04 to +0.96 ns at 20 mV and -0.33 to
+0.09 ns at 150 mV over the three corners.
