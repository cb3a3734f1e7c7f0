=====================================================
Leg bias kicked at every start of the active window
=====================================================

The first attempt at matching scaled the ib mirror of ulb_dly up (MB1 W 1
L 8, MB2 W 20 L 8) with the enable switch in the source of MB2. Each time
en rose, the source of MB2 fell from about 0.46 V to VSS and the new channel
charge pulled ib down by 180 mV. On 100 nA ib recovered with a time
constant of about 0.5 us, so vb was still 8 mV off when noff rose. M0 alone
switched 0.44 ns early against a fully settled bias, and the spread of the
settling doubled the mismatch spread (sigma of the delay at 0 legs 0.51 ns
with the window of 1 us against 0.26 ns with 5 us, 30 samples at tt,
`signoff sim build/scratch/dly.toml dly dly5 --corner tt --samples 30`,
2026-12-22).

Fix: the enable switch MB3 sits in the drain of MB2, so that the source of
MB2 never moves, and MB2 is kept shorter than MB1 (W 9.4 L 4 against W 1
L 8), which keeps the gate load on ib near that of the first delivery. The
delay at 0 legs then settles within 0.03 ns at tt and 0.15 ns at ss_cold
of its value with a 5 us window.
