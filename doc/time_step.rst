================================
Time step of the switching runs
================================

1. Settings
===========

ngspice's truncation-error control does not see the edges that the timer
and the delay element time themselves: the ramp of the timer and the
discharge of node x are straight lines until a gate trips. The first
delivery placed a PWL breakpoint every 0.5 ns over the switching window,
but ngspice restarts its step at each breakpoint, so each 0.5 ns cost about
five time points and a 16-cycle run took about 72,000.

benches/stepwindow.inc replaces the grid. A B-source drives a sine of
10 ns period onto a 1 pF capacitor, and the truncation error of that
capacitor holds the step near 0.35 ns while the sine is alive. The sine is
gated by the bench's run net (only switching cycles), by a smooth window
over the first 24 ns after each NON fall (the dead time), and by the pon net
(the timer ramp). It sets no breakpoints. Outside the window the maximum
step is 200 ns. The timer bench uses the same method with a 3 ns period,
because at 10 ns its trip moved by up to 0.4 ns (code 0 on-time 3.24 ns
against 3.61 ns, tt, scratch runs of benches/tmr.sp, 2026-12-22).

With the window in place, most of the remaining points sat on the gate
edges of the logic cells. ngspice compares the charge error of a step with
the larger of the node charge and chgtol, and the internal nodes of a
minimum cell hold a few fC, so at the default chgtol of 1e-14 C every edge
was stepped at about 20 ps. The converter and modes runs set chgtol to
5e-14 C. Larger values lost the circuit: at 1e-13 C the 150 mV LX edge fell
between two points at ss_cold, so the dead time could not be measured, and
at 3e-13 C the 150 mV dead time at tt moved from +0.08 to +0.33 ns. A
looser charge test also lets a fast cross-coupled latch flip inside one
step without an error that the test can see
(doc/failures/23_search_decision_ff_hot.rst). The comparator's output
latches are therefore held on 30 fF, and the d_cosim outputs of the
controller are delayed by 250 ns, longer than the largest step, so that
d_cosim never cuts a step back (doc/failures/22_modes_cosim_abort.rst). The
option is set in benches/converter.tran and benches/modes.sp. The dead-time
bench leaves it at the default (section 3).

The time points of every run of the last sign-off are given in the README.
The converter decks also use KLU instead of Sparse 1.3 (``options =
"method=gear klu"`` in signoff/uluboost.toml). conv150 at tt gave the same
figures within 0.003 mA and 0.001 ns with KLU (17,586 against 17,380
points) in 138 s against 209 s, while other runs shared the machine
(scratch runs, 2026-12-23).

2. Reference comparison
=======================

The reference runs place a PWL breakpoint every 0.1 ns over the window and
use a 10 ns maximum step, the default chgtol and Sparse 1.3
(tests/cases/reference20.sp and reference150.sp, ``make reference``). They
were run on the cells of commit 154f3f9 (``signoff sim
tests/cases/reference.toml reference20 reference150 --corner tt,ss_cold``,
2026-12-23). The settings of that commit's sign-off run (10 ns sine,
default chgtol) and the new settings (all three sines of
benches/stepwindow.inc, chgtol 5e-14 C and KLU, applied to the same run
decks in scratch copies, same day) are compared with them below. The worst
value over the locked cycles is given.

=============== ================= ================= ============== ========
Run             Turn-off (mA)     Dead time (ns)    Efficiency (%) Points
=============== ================= ================= ============== ========
20 mV tt ref    -0.385 to +0.015  +0.881 to +0.887  -163.59        171,896
20 mV tt old    -0.362 to +0.043  +0.794 to +0.815  -162.86        23,935
20 mV tt new    -0.376 to +0.030  +0.864 to +0.872  -162.95        16,865
20 mV ss ref    +0.040 to +0.331  +1.770 to +1.775  -108.63        170,057
20 mV ss old    +0.069 to +0.359  +1.654 to +1.674  -108.34        24,608
20 mV ss new    +0.044 to +0.329  +1.739 to +1.757  -107.98        17,109
150 mV tt ref   -0.327 to +0.051  +0.093 to +0.095  89.81          172,317
150 mV tt old   -0.351 to +0.030  +0.079 to +0.081  89.82          26,782
150 mV tt new   -0.325 to +0.044  +0.084 to +0.089  89.82          19,505
150 mV ss ref   -0.118 to +0.219  -0.017 to -0.015  90.09          170,394
150 mV ss old   -0.148 to +0.190  -0.050 to -0.044  90.11          27,982
150 mV ss new   -0.110 to +0.239  -0.071 to -0.021  90.10          19,665
=============== ================= ================= ============== ========

With the new settings the turn-off current lies within 0.020 mA of the
reference, and the efficiency at 150 mV within 0.011 points. The dead time
lies within 0.031 ns at 20 mV and 0.009 ns at 150 mV and tt. At 150 mV and
ss_cold it spreads by 0.05 ns from cycle to cycle, and its worst cycle
reads 0.054 ns early, just outside the target of 0.05 ns. The efficiency at
20 mV is negative, because the control power exceeds the 1 uW input, and
moves by 0.65 points, which is 0.0065 uW. The old settings read the 20 mV
dead time 0.07 to 0.12 ns early.

The comparison was repeated on the cells of commit ece8167, with the bias,
delay element, MN driver and sequencer of the second delivery and the
decoder lead of 3 (``make reference``, 2026-12-23, run folder
build/reference/runs). The CI settings are the sign-off decks as they stand.
The worst values over the locked cycles are given below.

=============== ================= ================= ============== ========
Run             Turn-off (mA)     Dead time (ns)    Efficiency (%) Points
=============== ================= ================= ============== ========
20 mV tt ref    -0.336 to +0.054  +0.381 to +0.388  -188.92        171,642
20 mV tt CI     -0.328 to +0.071  +0.377 to +0.386  -188.23        16,888
20 mV ss ref    -0.132 to +0.205  +0.803 to +0.810  -118.67        170,268
20 mV ss CI     -0.129 to +0.224  +0.783 to +0.792  -118.35        16,602
150 mV tt ref   -0.099 to +0.272  -0.209 to -0.207  89.32          171,605
150 mV tt CI    -0.106 to +0.288  -0.243 to -0.179  89.33          19,290
150 mV ss ref   +0.066 to +0.385  -0.015 to -0.012  89.82          170,794
150 mV ss CI    +0.079 to +0.381  -0.023 to -0.021  89.83          19,265
=============== ================= ================= ============== ========

The turn-off current lies within 0.018 mA of the reference and the dead
time within 0.034 ns at both inputs and both corners, inside the targets of
0.05 mA and 0.05 ns. The efficiency at 150 mV lies within 0.01 points. At
20 mV the efficiency is negative and moves by 0.69 points at tt and 0.32
points at ss_cold, against the target of 0.2 points. That is 0.007 and
0.003 uW of a 1.01 uW input, and it stays listed in signoff/pending.

3. The 20 mV dead time
======================

At 20 mV M0 alone discharges node x, and the on-latch is set from the slow
rise of the output s of the NOR that detects x. The dead-time bench has no
d_cosim device, so it ran at ngspice's default trtol of 7, while the
converter runs at 1. At 7 the 10 ns sine let ngspice cross the ramp in
steps of 0.5 to 1 ns, and at ff_hot the on-latch set with s at 0.23 V
instead of about 1.2 V, 0.77 ns early. The leg bias vb of ulb_dly is still
settling at about 8 mV/us when noff rises. The 200 ns maximum step over the
1 us MN on-time left it 3 to 5 mV high, even at trtol 1, and x then reached
the NOR threshold 0.05 to 0.1 ns early. The noff edge, the MN turn-off and
the precharge of x moved by less than 0.05 ns.

Two more sines in benches/stepwindow.inc take out both errors. One has a
2 ns period and runs over the first 14 ns of each dead-time window until
pon rises, and the other has a 400 ns period and runs over the MN on-time
before the window. The dead-time bench also sets trtol to 3 and stops
15 ns after NON falls instead of 30 ns.

The 20 mV dead-time error of the dead-time bench is given below in ns for
each setting. The CI row comes from the full sign-off run of commit
154f3f9, the others from scratch copies of the bench on the cells of that
commit (``signoff sim build/scratch/dt20.toml BENCH --corner CORNER
--samples 0``, 2026-12-23, benches gA7, final, gA and dx_ref from the
second row down). The reference runs at trtol 1 on a 0.2 ns sine with a 20
ns maximum step.

====================================== ======= ======== ======== ======== ==============
Settings                               tt      ss_cold  ss_hot   ff_hot   Points/edge
====================================== ======= ======== ======== ======== ==============
trtol 7, 10 ns sine (CI)               +0.630  +1.354   +0.398   -0.338   848 to 959
trtol 7, both new sines                +0.768  +1.685   +0.628   +0.557   745 to 903
trtol 3, both new sines                +0.809  +1.717   +0.679   +0.567   1,158 to 1,295
trtol 1, both new sines, chgtol 5e-14  +0.820  +1.717   +0.682   +0.570   1,142 to 1,338
Reference                              +0.838  +1.739   +0.697   +0.575   5,715 to 7,334
====================================== ======= ======== ======== ======== ==============

With trtol 3 and both new sines the bench reads within 0.028 ns of the
reference at 20 mV and within 0.034 ns at 150 mV (-0.052 against -0.018 ns
at ss_cold), against 0.9 ns and 0.08 ns in CI. trtol 2 came within 0.015
and 0.022 ns at tt and ss_cold but took 1,582 points an edge, and trtol 1
took 2,156. An 800 ns sine in place of the 400 ns one saved 24 to 38
points an edge and lost up to 0.023 ns at ss_cold, and a 3 ns sine in place
of the 2 ns one saved none.

The single runs at ff_hot below show where the error came from (benches
dx_ci, dx_chg5, dx_fine, dx_tr1, dx_tr1chg5, f2_t1c and dx_tr1fine of the
same configuration and day). Runs at trtol 1 with the 10 ns sine stand for
the converter.

=============================================== ========= ============
Settings at ff_hot                              20 mV     Points/edge
=============================================== ========= ============
trtol 7, 10 ns sine (CI)                        -0.338    848
trtol 7, 10 ns sine, chgtol 5e-14               -0.233    527
trtol 7, 0.2 ns sine, 20 ns maximum step        +0.572    3,411
trtol 1, 10 ns sine                             +0.550    2,147
trtol 1, 10 ns sine, chgtol 5e-14               +0.514    1,305
trtol 1, 10 ns and 2 ns sines, chgtol 5e-14     +0.557    1,284
trtol 1, 0.2 ns sine, 20 ns maximum step        +0.575    5,715
=============================================== ========= ============

The converter at 20 mV with both new sines is compared below with the full
sign-off run (``signoff sim build/scratch/dt20.toml conv20hn --corner
CORNER``, benches/conv20.sp with the new step window on the cells of
154f3f9, 2026-12-23). The dead-time error is the range over the locked
cycles. Points are those of the whole 16-cycle run.

========= ================= ======== ================= ========
Corner    CI dead time      Points   New dead time     Points
========= ================= ======== ================= ========
ss_cold   +1.654 to +1.674  24,608   +1.765 to +1.770  27,144
ff_hot    +0.608 to +0.618  23,665   +0.631 to +0.639  25,740
========= ================= ======== ================= ========

The new sines add 2,075 and 2,536 points to a conv20 run, about 730 in
the on-times and 750 in the dead-time windows of the raw data at ss_cold.
conv150 at ss_cold took 29,478 points against 27,982, with the dead-time
error at -0.028 to -0.023 ns against -0.050 to -0.044 ns (bench conv150p,
same day).

With ``.option chgtol=5e-14`` and the 10 ns sine alone (bench conv20hl,
ff_hot), conv20 took 16,085 points, but in cycles 6 and 13 MP stayed on
until the 250 ns one-shot, with 40 mA flowing back, so the run gave no
figures. The same happened in six cycles with both new sines added
(conv20hg). This was the flip of the comparator's output latches inside
one step (doc/failures/23_search_decision_ff_hot.rst), which ended the
active window during the on-time. With the hold cells of ulb_cmp the
converter runs keep the option (section 1). The dead-time bench has no
controller and leaves it out, because at trtol 3 it moved the 150 mV dead
time at ff_hot to +0.296 ns against +0.215 ns in the reference.

4. The timer bench
==================

The timer bench (benches/tmr.sp) has no controller, so ngspice's own
truncation-error control applies, with the same blind spots: the ramp is a
straight line until the comparator trips, and th settles from VSS over the
1 us from en to pon with a time constant of about 190 ns. The earlier
settings (a 3 ns sine over pon, 200 ns maximum step elsewhere) took th at
pon up to 1 mV low, and the on-time at code 63 read up to 2.1 ns long. The
bench now has a 3 ns sine over pon, a 1 ns sine while the ramp is within
about 20 mV of th, a 10 ns sine over the bias kick of the timer at en and a
100 ns sine over the rest of en. A 50 ns sine over en without the kick
term still read th 1 mV high at code 32 (ss, 1.6 V, 70 C), because the end
of the kick sets how far the DAC gate has come when the kick lets go.

The table below compares both settings with a reference that has a 1 ns
maximum step everywhere and a 0.1 ns sine over pon. The runs are probe
decks made from the bench's run folders (``signoff sim
signoff/uluboost.toml tmr``, cells of commit 861878e, 2026-12-23), in ns.

=================== ========= ======== ======== ======== ========== ==========
Run                 offset    step01   step12   step3132 max        Points
=================== ========= ======== ======== ======== ========== ==========
tt, 2.0 V, 70 C
Earlier settings    3.01      1.97     2.44     2.12     141.7      3,701
New settings        3.17      2.05     2.36     2.18     140.5      5,754
Reference           3.17      2.07     2.37     2.15     140.5
ss, 1.6 V, 70 C
Earlier settings    4.91      1.99     2.27     2.22     146.0      3,540
New settings        5.07      1.94     2.29     2.22     143.9      6,378
Reference           5.08      1.94     2.29     2.18     143.9
=================== ========= ======== ======== ======== ========== ==========

The new settings agree with the reference within 0.04 ns. The bench
prints its figures to 0.01 ns. The reference takes about 130,000 points
for the six cycles.
