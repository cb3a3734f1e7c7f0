=========================================
LX overshoot with the pFET closing late
=========================================

In every locked 150 mV cycle LX passed Vout by about 1 V before MP
conducted (0.97 V at tt and 0.96 V at ff_hot in conv150, 0.76 V in eff100
at tt, first-delivery cells with the new time step, 2026-12-22). The dead
time at 150 mV was +0.39 ns at tt with all seven legs on, so no decoder
setting could move MP earlier. The fixed part of the pFET path (the trip of
node x, the on-latch, two inverters and the two pFET driver stages) is
longer than the nFET driver from NON to the MN gate.

Fix: a clkdlybuf4s50_1 in ulb_nsw, between the interlock NAND and the
taper, turns MN off later than noff starts the dead time. Its gate delays
track those of the pFET path, so the 150 mV dead time with seven legs moved
to -0.02, -0.03 and +0.01 ns at tt, ss_cold and ff_hot, and LX passed Vout
by 0.15 V at tt (dead-time bench sweeps and conv150 at tt, scratch runs,
2026-12-22). dlygate4sd3_1 gave a larger shift but leaks 1.6 uA at ss,
2.0 V, 70 C, and two delay cells spread the corners over 0.4 ns. M0 alone
is sized again for the 20 mV dead time after the shift.
