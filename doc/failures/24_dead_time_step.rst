=========================================
20 mV dead time moved with the time step
=========================================

The dead-time bench gave the 20 mV dead-time error as +0.63, +1.35, +0.40
and -0.34 ns at tt, ss_cold, ss_hot and ff_hot in the full sign-off run of
154f3f9, while conv20 of the same run read +0.79 to +0.81, +1.65 to +1.67,
+0.67 to +0.68 and +0.61 to +0.62 ns. A reference run of the bench at
trtol 1 on a 0.2 ns sine with a 20 ns maximum step gave +0.84, +1.74, +0.70
and +0.58 ns. The 150 mV edge agreed within 0.05 ns throughout.

Cause: the converter runs at trtol 1, because ngspice sets it so whenever
a d_cosim device is present. The dead-time bench has none and ran at the
default of 7. The NOR output s of ulb_dly rises slowly as M0 alone
discharges x, and with steps of up to 1 ns the on-latch set while s was at
0.23 V instead of 1.2 V, 0.77 ns early at ff_hot. The leg bias vb is still
settling when noff rises (about 8 mV/us at tt), and the 200 ns steps over
the 1 us MN on-time left it 3 to 5 mV high at either trtol, so x crossed
the NOR threshold 0.05 to 0.1 ns early. This part also made conv20 read up
to 0.1 ns early. In CI the step error also decided most of the 20 mV
spread under mismatch: at ff_hot 28 of 30 samples read -0.37 to -0.10 ns
and two read +0.52 and +1.09 ns.

Fix: the step window gets a 2 ns sine over the first 14 ns of each
dead-time window until pon rises, and a 400 ns sine over the MN on-time
before it. The dead-time bench sets trtol to 3 and stops 15 ns after NON
falls. It then reads within 0.028 ns of the reference at 20 mV and
0.034 ns at 150 mV, at up to 1,295 points an edge, and conv20 takes about
2,000 to 2,500 more points (doc/time_step.rst, section 3). The option
chgtol=5e-14 saved half the points of conv20 but let the timer trip be
stepped over at ff_hot, so MP stayed on to the 250 ns one-shot in some
cycles. The circuit could be made less sensitive inside ulb_dly, by a leg
bias that settles well within the on-time or a set input of the on-latch
with hysteresis, but neither is needed for convergence.
