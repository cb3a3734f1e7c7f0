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

The time points of the converter runs with these settings are given below
(tt, first-delivery cells except the step window, scratch runs
``signoff sim build/scratch/lead.toml eff100 conv20 conv150 modes --corner
tt``, 2026-12-22).

========= ============ ============= ===============
Bench     Time points  Budget        First delivery
========= ============ ============= ===============
eff100    24,689       32,000        about 74,000
conv20    20,644       32,000        about 75,000
conv150   26,425       32,000        about 74,000
modes     26,480       40,000        about 89,000
========= ============ ============= ===============

Keeping the damper on while run is low took out a further 2,000 points a
run, from LX ringing through the NON pulses before the search (conv150 at
tt, 25,531 points with the first-delivery cells and that change).

2. Reference comparison
=======================

The reference runs place a PWL breakpoint every 0.1 ns over the window and
use a 10 ns maximum step (tests/cases/reference20.sp and reference150.sp,
``make reference``). The comparison below was run on the first-delivery
cells with the new step window, ``signoff sim build/scratch/leadref.toml
reference20 reference150 conv20 conv150 --corner tt,ss_cold``, 2026-12-22,
16 cycles each. The worst value over the locked cycles is given.

=============== ================= ================= =================== ============
Run             Turn-off (mA)     Dead time (ns)    Efficiency (%)      Points
=============== ================= ================= =================== ============
20 mV tt ref    -0.173 to +0.215  +0.301 to +0.308  -105.0              168,590
20 mV tt        -0.154 to +0.240  +0.194 to +0.248  -104.3              20,644
20 mV ss ref    -0.320 to +0.010  +1.065 to +1.073  -169.8              169,470
20 mV ss        -0.289 to +0.046  +0.926 to +0.942  -168.5              22,641
150 mV tt ref   -0.377 to +0.010  +0.406 to +0.407  90.69               171,260
150 mV tt       -0.359 to +0.026  +0.392 to +0.394  90.72               26,425
150 mV ss ref   -0.425 to +0.008  +0.705 to +0.706  88.57               168,010
150 mV ss       -0.435 to +0.003  +0.690 to +0.691  88.59               26,908
=============== ================= ================= =================== ============

At 150 mV the settings meet the targets: the turn-off current moves by at
most 0.018 mA, the dead time by at most 0.015 ns and the efficiency by at
most 0.03 points. At 20 mV they do not: the turn-off current moves by at
most 0.036 mA, but the dead time reads 0.06 to 0.14 ns early, against a
target of 0.05 ns. The efficiency at 20 mV is negative (the control power
exceeds the 1 uW input) and moves by 0.7 and 1.3 points, which is 0.007 and
0.013 uW.

3. The 20 mV dead time
======================

At 20 mV M0 alone discharges node x, and the trip of the NOR that sets the
on-latch follows a slow ramp. The dead-time bench on the extracted ulb_dly
shows how much the result depends on the step (``signoff sim
signoff/uluboost.toml dtedge --corner tt,ss_hot,ss_cold,ff_hot
--samples 0``, with the settings changed in a scratch copy, 2026-12-22).
The last row is the setting that a finer step no longer moved.

==================================== ======= ======== ======== ======== ============
Settings                             tt      ss_hot   ss_cold  ff_hot   Points/edge
==================================== ======= ======== ======== ======== ============
10 ns sine, 200 ns maximum (CI)      +0.60   +0.37    +1.34    -0.34    832 to 961
10 ns sine, 20 ns maximum            +0.73   +0.44    +1.57    -0.34    1,723 to 1,867
0.5 ns sine, 200 ns maximum          +0.64   +0.49    +1.50    +0.49    1,367 to 1,425
0.2 ns sine, 20 ns maximum           +0.83   +0.69    +1.74    +0.57    3,371 to 3,444
==================================== ======= ======== ======== ======== ============

The 150 mV figures of the same runs agree within 0.07 ns. The 20 mV dead
time therefore reads up to 0.9 ns early in every CI run (ff_hot), and a
setting that converges costs about 3,400 points an edge against the budget
of 1,500. This is listed in signoff/pending.
