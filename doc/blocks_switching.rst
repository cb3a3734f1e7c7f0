=====================================================
Power switches, dead time, comparator and timing glue
=====================================================

1. Power stage
==============

MN is an nfet_01v8 of 2.4 mm in 480 fingers of 5 um, which gives about
0.35 ohm at 1.6 V of gate drive. Its driver is a two-input NAND followed by
three inverters with a taper of about five. The NAND takes NON after run
gating and the sensed MP gate, so MN can only turn on while MP is off. The
last pull-up is a pfet_01v8_hvt to keep the off-state leakage low, and the
last pull-down returns to PGND.

MP is a pfet_01v8_hvt of 1.5 mm, about 3 ohm. Its conduction loss is small
at the on-times of this converter, and the high threshold keeps the leakage
at ff_hot near 2 nA. The last two driver stages sit in ulb_psw and run from
VOUT, so the gate swings exactly to the source.

2. Dead-time element
====================

ulb_dly starts the dead time at the same edge of the gated NON that turns
MN off. The node x is precharged while MN is on and discharged afterwards by
M0 and the legs that the decoder selects. A NOR gate detects x and sets the
on-latch. The delay is C V / I, with the trip point a fraction of VDD and
the leg current mirrored from ulb_bias ibd, which is nearly flat in
temperature. The x node has no capacitor of its own: the drains of the
legs and the trip gate (about 35 fF) set the 20 mV delay with M0 alone.

The legs are biased from a 2 uA diode that draws current only inside the
active window, from the NON rising edge to the comparator decision. The
mirror devices are 2 um long for matching, and the fold is wide so that the
diode and the PMOS fit within 1.6 V at ss_cold.

The on-latch is reset-dominant. It is reset by toff, by NON high and by run
low. A second latch allows one set per cycle. It is armed by the NON pulse
and blocked by toff and by run low, so that a run that rises in the middle
of a cycle cannot set the latch.

The dead-time error of one MN turn-off at the two codes of the typical
tracking pair is given below, from ``signoff sim signoff/uluboost.toml
dtedge --corner CORNER --samples 0`` on the schematic, 2026-12-22. The
codes were 1 and 2 at 20 mV (M0 alone) and 37 and 38 at 150 mV (six and
seven legs).

========= ============== ===============
Corner    20 mV (ns)     150 mV (ns)
========= ============== ===============
tt        0.25           0.42 to 0.45
ss_cold   0.99           0.67 to 0.71
ff_hot    -0.17          0.33 to 0.36
========= ============== ===============

3. Comparator
=============

ulb_cmp is a StrongARM latch with nfet_g5v0d10v5 input devices, because LX
swings 0.7 V beyond both rails. Two reset-dominant latches hold cmp_hi and
cmp_valid from the strobe until the clear pulse at the next NON falling
edge. Both set gates are qualified by the strobe, because the LX edge at MP
turn-off couples into the precharged output nodes through the input
devices. A difference of 20 mV at a common mode of 1.8 V resolves correctly
at tt (block scratch run).

4. Timing glue and damper
=========================

ulb_seq gates NON with run, senses the MP gate for the interlock, and makes
the strobe (about 1.7 ns after MP opens, 1.6 ns wide, from chains of kit
delay cells), the clear pulse at the NON falling edge, the damper enable
(from cmp_valid to the next NON, held off for about 1.4 ns after NON falls
so that the stale cmp_valid of the last cycle cannot pulse it) and the active window for the timer and
the delay bias (run high and the damper off).

ulb_damp connects LX to VIN through an nfet_g5v0d10v5 of about 1 kohm,
which damps the 25 MHz ring of the inductor and the switch-node capacitance
after the decision.
