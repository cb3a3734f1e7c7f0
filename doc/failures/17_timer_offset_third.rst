=====================================
Timer offset spread over the corners
=====================================

The code-0 on-time of the reworked timer spreads from 2.70 ns (ff, 2.0 V,
0 C) to 5.53 ns (ss, 1.6 V, 0 C), which does not fit the 3 ns to 5 ns
window. A probe of the comparator nodes at code 0 (scratch deck
build/scratch/tmr2/probe.sp, ``signoff sim build/scratch/tmr2/tmr2.toml
probe --corner ss_cold,ff_hot --at temp=0 -j 2``, 2026-12-22) shows where
the time goes. The times below are in ns from pon.

The crossing and stage delays at code 0 are listed below.

=========================== ============== ==============
Event                       ss, 1.6 V, 0 C ff, 2.0 V, 0 C
=========================== ============== ==============
ramp crosses th             1.92           1.81
o1 rises through 0.4 V      2.17           1.08
o2 falls through VDD/2      4.96           2.48
toff rises through VDD/2    5.64           2.79
=========================== ============== ==============

The ramp reaches the threshold at nearly the same time at both corners.
The difference lies in o1, which must climb from VSS to the point where the
lvt second stage pulls o2 down against its load. At ss and 1.6 V that point
is higher, and the pair has less tail current to drive it, because the
boost resistor sees under 0.5 V. At ff and 2.0 V, o1 is already up before
the crossing.

Every change below was tried on a scratch netlist with a quick deck
(build/scratch/tmr2/fast.sp, codes 0, 1 and 63, ``signoff sim
build/scratch/tmr2/tmr2.toml fast --corner ss_cold,ff_hot --at temp=0 -j
2``, 2026-12-22). The generator options are those of
build/scratch/tmr/gen.py, added to the sizes in the tree. The table gives
offset_ns and step01_ns at ss, 1.6 V, 0 C and at ff, 2.0 V, 0 C.

================================================ ====== ====== ====== ======
Change                                           Offset Step01 Offset Step01
                                                 ss     ss     ff     ff
================================================ ====== ====== ====== ======
none (sizes of the tree)                         5.53   1.88   2.70   1.98
boost from a mirror of the bias, 10 uA           6.25   2.27
boost from a mirror of the bias, 25 uA           12.72  4.89   0.31   0.01
same, 15 uA, ramp held two gates longer          6.40   2.31   0.40   0.20
same, 25 uA, ramp held two gates longer          3.93   2.73   0.33   0.02
same, 20 uA, ramp held six gates longer          8.36   2.19   6.10   2.25
channel charge into the ramp (inj_w=0.42)        8.33   2.19   5.25   2.19
boost resistor 25 um (boost_l=25)                4.53   1.76   1.89   1.72
second stage W 2 um (mn2_w=2)                    5.85   1.82   2.72   1.86
pair L 0.18 um                                   4.65   1.81   1.34   0.85
pair L 0.5 um, boost_l=25                        4.47   1.50   1.79   1.23
pair L 0.5 um, boost_l=15                        3.55   1.21   1.23   0.68
ramp held two gates longer (hold_inv=2)          5.61   1.88   2.77   1.99
same, pair W 4 um                                4.43   1.55   2.04   1.67
same, and 0.2 uA from ib into o1 (ix_w=2)        4.60   1.46   2.13   1.56
same, and 0.5 uA from ib into o1 (ix_w=5)        5.00   1.42   2.30   1.49
o1 released four gates after pon (o1_inv=4)      5.59   1.89   2.76   1.98
================================================ ====== ====== ====== ======

The first mirror run at ff was lost to a clash of run folders and was not
repeated. The mirror needs a large copy (W 100 um to 250 um) of a 100 nA
reference. The first two versions pulled its gate down at en through a copy
of nx, and at 25 uA the ss run was far slower than the resistor boost,
which points to a gate that had not settled in the 1 us from en to pon. The
later versions pull the gate to VSS during the kick instead. At ff the
drain charge of the copy lifted the tail at pon. With 25 uA and the ramp
held two gates longer, the probe showed the ramp 20.8 mV up 0.5 ns after
pon and past the threshold after 0.06 ns.
Holding the ramp long enough to absorb that step moved both corners up by
about 3 ns and left a spread of 2.3 ns. Charge from a dummy switch on the
ramp delayed ss more than ff, because the comparator then has to recover
from a deeper overdrive. The smallest spread that kept step01_ns at 1.6 ns
or more was 2.64 ns (boost_l=25). Every change that went below it, down to
2.32 ns, brought step01_ns under 1.6 ns at one corner or both.
None of the changes was kept.

The range row was also tried with a threshold resistor of 2 x 830 um
instead of 2 x 820 um, which raises the average step by about 1.2%. The full
bench (``signoff sim build/scratch/tmr2/tmr2.toml tmr`` at the four corners
and the nine crossings, 2026-12-22) gave 129.1 ns at ff, 2.0 V, 0 C, so the
row was met everywhere. step12_ns rose by more than the step, however, from
2.32 ns (quick deck, 2 x 820 um) to 2.41 ns at ff_hot, and reached 2.38 ns at ss_hot and at tt, 2.0 V,
70 C. At 70 C step12_ns exceeds the average step by 0.15 ns to 0.25 ns, and
the margin below 2.4 ns is smaller than the 1.1% that the range row needs.
The trim was not kept, and the cell is unchanged.

Both rows stay open. The spread must come out of the second stage, whose trip
point follows the lvt threshold, or out of the input common mode, which sits
at VSS. Neither was built in this attempt.
