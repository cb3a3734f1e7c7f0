==============================================
Controller flop passing data on a falling edge
==============================================

The first run of the ctrl bench at ff_hot read 102 nW where the others read
33 to 58 nW. The code left the search sequence that the bench checks: a
dfrtp flip-flop of the synthesised netlist took D at a falling clock edge
(``signoff sim`` of the ctrl bench at ff_hot, 2026-12-23).

Cause: at ngspice's default charge tolerance of 1e-14 C the step over the
clock edge was long enough for the master and slave latches to be
transparent together, the same fault as failure 23 in the comparator's
latches.

Fix: the bench sets chgtol to 1e-15 C, which gives figures within 0.7 % of
1e-16 C at every corner at half its time points, and it checks the code,
sw, run, bias_en and lock at the end of every cycle, so a controller that
leaves the search gives no figure. The bench then reads 76 nW at ff_hot.
