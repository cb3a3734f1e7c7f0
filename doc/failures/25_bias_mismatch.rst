===========================================
Bias output currents spread under mismatch
===========================================

The 20 mV dead-time error of the delay-element bench spread with a sigma
of 0.277 ns at tt against at most 0.13 ns (``signoff sim
build/scratch/dt_base.toml dtedge --corner tt --samples 30`` on the first
cut, 2026-12-23). At 20 mV the delay element
discharges its node with M0 alone, at a fixed multiple of ibd, so the
spread of ibd passes straight into the dead time. Over 30 samples, ibd
spread by 6.1%, 6.6%, 5.8% and 5.7% and ibt by 8.3%, 8.9%, 7.7% and 7.8%
at tt, ss_cold, ss_hot and ff_hot (``signoff sim build/scratch/bias.toml
bias --corner tt,ss_cold,ss_hot,ff_hot --samples 30`` on the first cut,
2026-12-23).

Cause: the PMOS mirror (W 2 um to 4 um, L 4 um) and the NMOS devices on
n1 (W 2 um to 8 um, L 2 um) ran at 50 nA to 100 nA in weak inversion,
where a threshold error of 1 mV moves the current by about 3%. The
devices had 4 um2 to 16 um2 of gate each.

Fix: every PMOS device on pg is a stack of identical units (W 0.42 um,
L 7.5 um), four in series for the core, in strong inversion, and the
NMOS devices on n1 have three times their width. The kick now ties pg to
n1 instead of VSS, since the long stacks settled 12 us to 21 us after a
kick to VSS, and the lag copy is switched off at its gate, since cutting
its source or drain stepped ibd by 6% to 13%. ibd now spreads by 2.16%,
2.17%, 2.14% and 2.51% and ibt by 4.05%, 4.34%, 3.77% and 4.11% over the
same 30 samples (1.80% and 2.02% for ibd at tt and ff_hot over 100), and
the 20 mV dead-time error of the delay-element bench spreads by 0.166 ns
instead of 0.277 ns at tt (``signoff sim build/scratch/dt.toml dtedge
--corner tt --samples 30``, 2026-12-23). MP2, MPD and the core pair MN1 and MN2 carry most of what is left.
Longer stacks would cut it further but slow the start-up, which already
takes up to 11.2 us to ready at ss_cold.
