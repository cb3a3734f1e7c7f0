==========================================
Wiring and channel charge on x in ulb_dly
==========================================

The first layout put the units upright in a 140 um row and brought every
net, x included, through one channel of metal3 tracks. The extraction gave
x 85 fF of wiring against the 3 fF estimate of the schematic, and the delay
from noff to pdrv at 0 legs went beyond the 8 ns window of the bench (1 leg
6.9 ns, 7 legs 2.8 ns, `signoff run signoff/ulb_dly.toml`, tt,
2026-12-22).

Fix: the units stand turned by 90 degrees, so that the row is 74 um long,
x runs on metal2 straight over the drains and joins the channel on the one
track next to the row, and the precharge device sits next to the logic.
The set path of the on-latch (s, qb, pon_l, r, rst) runs on short tracks
over the logic. x now carries 37 fF of wiring.

The seven-leg delay was still 1.8 ns at tt against 1.0 ns on the schematic
of the first delivery. About 0.5 ns of it came from the channel charge that
the 3 um units draw from x when w falls: x rose to 2.5 V before it started
to fall. MPRE now turns off two gate delays after noff and is 4 um wide, so
that it supplies most of that charge (x peaks at 2.07 V), and the
seven-leg delay fell to 1.5 ns. M0 went to eight units to bring the 20 mV
delay back, which adds no bias current.

What is left is not fixed: the fixed part of the extracted delay (the noff
edge, the remaining channel charge and the set path) keeps the 150 mV
dead-time error above +1.0 ns at tt, ss_cold and ss_hot. The figures are in
the dead-time element section of doc/blocks_switching.rst.
