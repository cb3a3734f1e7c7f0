==========================================
MN turn-off delay did not track the supply
==========================================

The 150 mV dead-time error rose by about 0.3 ns from 1.6 V to 2.0 V at
every process corner (ss at 0 C: -0.05 ns at 1.6 V, +0.20 ns at 2.0 V), and
LX passed Vout by 0.63 V at ff_hot in the dead-time bench. The delay from
the gated NON to the MN gate was 1.2 ns at ff_hot and 2.6 ns at ss_cold,
against 0.9 ns and 1.9 ns for the gate part of the pFET path (noff, and x
crossing VDD/2 to the MP gate). Most of it came from the three
clkdlybuf4s50_1 cells between the interlock NAND and the taper, whose inner
stages are 0.5 um long with hvt pull-ups. At ss and 0 C their delay fell by
0.94 ns from 1.6 V to 2.0 V, and the gate part of the pFET path by 0.71 ns.

Fix: the MN turn-off repeats the pFET path stage by stage. A weak hvt
pull-up in the NAND stands for noff, MR and RD discharge a gate capacitor
in place of the leg ramp on x, two nor2_1 cells and an inv_2 with the loads
of the on-latch and the timer stand for the set path, and the middle taper
stage has an hvt pull-up like the p1 stage of ulb_psw. The gate part of
(td + tpd) - tnd now lies between -0.02 and +0.13 ns over the four corners
and five crossings, against -0.80 to -0.33 ns before, and LX passes Vout by
at most 0.30 V at 150 mV (ff, 1.6 V, 70 C). The figures come from the
dead-time bench with a scratch copy of its deck that saves the inner nodes
(``signoff sim signoff/uluboost.toml dtedge --corner CORNER --samples 0``
with ``--at`` for the crossings, 2026-12-23).

What is left is not fixed. The RC that puts the 150 mV dead time near
-0.2 ns (0.73 ns from a to r at tt) has no counterpart in the pFET path,
where the leg ramp is set by a bias current and moves by less than 0.13 ns
over all nine settings. The RC follows the resistor corner: it is 0.65 ns
at ff_hot and 0.86 ns at ss_cold. The LX rise time also grows with Vout,
from 0.35 to 0.38 ns at 1.6 V to 0.45 to 0.47 ns at 2.0 V, and the leg
ramp does not. The 150 mV error therefore spans -0.31 to +0.13 ns over the
nine settings, against -0.12 to +0.22 ns before. The error after the change
is the gate-on time less the LX crossing of a run with no legs, because
the bench's fit fails where MP conducts before LX reaches 0.3 Vout. A
process-flat offset needs a current from ulb_bias or a shorter fixed part
of the leg ramp in ulb_dly.
