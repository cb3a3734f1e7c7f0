==============================================
Search decision flipped at 150 mV, ff_hot
==============================================

In the sign-off run of commit 154f3f9, conv150 at ff_hot read the decision
at code 40 as too short although 2.8 mA was flowing back at MP turn-off.
The search ended at code 40 instead of 33, and izcs_150 failed with
-2.82 mA. A copy of conv150 with the decision nets saved, run on the cells
and the step window of that commit, reproduced the run exactly (26,776
time points, the same code in every cycle) with ``signoff sim
build/scratch/izcs_orig.toml c150o --corner ff_hot`` on 2026-12-23, before
the 250 ns controller output delay entered spice/ulb_ctrl.spice.

In cycle 5 both output latches of ulb_cmp flipped inside one time step of
0.14 ns, from 102,093.61 to 102,093.75 ns. The strobe, both set gates and
the clear pulse stayed within 7 mV of 0 V, and op and on stayed at VDD. The
timer's toff began to rise in the same step. cmp_valid then switched the
damper on and ended the active window with MP still on, and when MP opened
1.2 ns later the strobe found cmp_hi already set. Each latch was a pair of
cross-coupled NOR2 cells, whose loop regenerates in a few tens of
picoseconds at ff_hot, so a step of 0.14 ns admits a solution with the
latch flipped, and ngspice settled on it. The truncation-error test cannot
reject such a step, because a minimum cell moves a few fC, which is below
chgtol. The control run of eff100 at ff_hot further below shows the same
event, which explains note 21 (damper inside the on-time).

The table below gives the scratch runs at ff_hot on the cells of commit
154f3f9 with the inner nets saved (``signoff sim build/scratch/izcs_orig.toml
RUN --corner ff_hot``, 2026-12-23, same controller as above).

===================== ================ =========== ==========================================
Run                   chgtol           Points      Cycle 5
===================== ================ =========== ==========================================
c150o, 16 cycles      1e-14 C, default 26,776      hi and valid flipped, code 40 read high
c150s, 102.4 us       5e-14 C, tree    4,658       valid flipped, MP on until the one-shot
c150c, 102.4 us       1e-16 C          17,193      decision correct after the strobe
===================== ================ =========== ==========================================

A tight chgtol removes the event but costs almost four times the time
points, so the fix is in the circuit.

Fix: each output of ulb_cmp is held on a storage node with a 4 um by 4 um
MIM capacitor (about 30 fF) and a keeper inverter of an nFET of L 4 um and
an hvt pFET of L 1 um, which gives at most 18 uA at ff_hot. The set gate
pulls the node low through two series nFETs, the second gated by the
inverted clear so that clear stays dominant, and an hvt pFET of W 4 um
resets it. A flipped state now needs a step of about 2 ns or more, against
at most 0.9 ns while the timer runs. ulb_seq also enables the damper only
while the MP gate is high, so a stray cmp_valid can no longer end the
active window during the on-time. A first cut with both keeper devices at
L 8 um held as well, but their gates, which every decision switches, cost
0.04 points of efficiency in eff100 at ff_hot (79.95 against 79.99 %).

The comparator alone (scratch bench cmpt, 20 mV of overdrive, 1.1 ns strobe,
0.4 ns clear, ``signoff sim build/scratch/izcs.toml cmpt --corner CORNER``)
decides correctly at every corner. The delay from the strobe to cmp_valid
grew from 0.35 to 0.44 ns at ff_hot, from 0.48 to 0.59 ns at tt and from
0.81 to 0.97 ns at ss_cold. The charge drawn from VDD over that bench rose
from 0.41 to 0.86 pC at ff_hot. The disabled current at ff_hot is
unchanged at 32.0 nA (idis).

The converter runs are given below. They come from ``signoff sim
build/scratch/izcs.toml BENCH --corner CORNER`` (cells with the fix) and
``signoff sim build/scratch/izcs_orig.toml BENCH --corner CORNER`` (cells of
commit 154f3f9), both on the tree of 2026-12-23 between 03:03 and 03:54 UTC,
with chgtol 5e-14 C in benches/stepwindow.inc and the 250 ns controller
output delay in spice/ulb_ctrl.spice.

=================== ======= ================== ================ ========= =======
Run                 Cells   izcs_ma            dterr_ns         lx_over_v eff_pct
=================== ======= ================== ================ ========= =======
conv150 ff_hot      fixed   -0.529 to -0.096   0.224 to 0.228   0.658     87.11
conv150 ff_hot      154f3f9 -25.76 to +0.440   0.226 to 0.228   0.664     -6.44
conv150 tt          fixed   -0.359 to +0.022   0.062 to 0.065   0.155     89.81
conv150 ss_cold     fixed   -0.133 to +0.154   -0.065 to -0.053 0.144     90.10
conv150 ss_cold     154f3f9 -0.130 to +0.149   -0.070 to -0.061 0.143     90.12
conv150 ss_hot      fixed   -0.187 to +0.240   0.066 to 0.070   0.186     88.77
conv20 ff_hot       fixed   -0.610 to -0.151   0.587 to 0.597   0.283     -258.2
eff100 ff_hot       fixed   -0.285 to +0.133   0.208 to 0.210   0.397     79.99
eff100 ff_hot       154f3f9 -31.01 to +0.382   0.217 to 0.222   0.442     -89.13
=================== ======= ================== ================ ========= =======

Every run locked at cycle 9. With the fix no switching cycle of these runs
sets cmp_valid before the strobe, and at ff_hot the 150 mV search runs 32,
48, 40, 36, 34, 33 and tracks 33 and 34. The cells of commit 154f3f9 set
cmp_valid before the strobe in six of the fourteen switching cycles of
conv150 at ff_hot on this tree, and in four of them MP stayed on until the
one-shot. The modes bench gives 0 violations at all four corners with the
fix (13,869 to 14,245 points). The overshoot at ff_hot (0.66 V against
0.5 V) is not changed by this fix.

In the first cut one locked decision at ss_cold, at code 44 with +0.14 mA
left at turn-off, read low. LX was 11 mV above Vout and falling as the
strobe rose, and both outputs of the StrongARM fell before on won. This is
a decision at the comparator's threshold, which the latch only records, and
it did not recur in the run of the final sizes.
