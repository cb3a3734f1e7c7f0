=====================================
Bias and on-time timer (first cut)
=====================================

1. ulb_bias
===========

1.1 Design
----------

The core is a self-biased current reference of about 50 nA per branch.
Its NMOS diode (nfet_01v8) and the degenerated device (nfet_01v8_lvt,
four units, sources on 2.8 mm of res_high_po_0p35) set the resistor
voltage to the threshold difference of the two device types plus a PTAT
term from the 1:4 ratio. The threshold difference falls with temperature
and the PTAT term rises, so the core current is nearly flat from 0 C to
70 C. A 1:1 PMOS mirror closes the loop.

Both outputs are twice the core current. ibd is sourced by a PMOS copy and
is meant for the NMOS diode of the delay element. ibt is sunk by an NMOS
copy from the timer's PMOS diode.

When en is low, the PMOS gate is pulled to VDD and the NMOS gate to VSS,
so every branch is off. At en rising, a start-up flag node is released
from VSS and a kick transistor pulls the PMOS gate down until a small copy
of the core current charges the flag. The kick path carries no current
after start-up.

The ready detector compares a half-size PMOS copy of the core current with
a half-size replica of the degenerated branch on its own 6.2 mm resistor.
The replica follows the core current only weakly, so the PMOS side wins
once the core is near its final value. The PMOS side is sized about
13% stronger than the replica at the final value (a hand estimate from
the device currents, not a measured trip point). ready is the detector output gated with en, and the detector node
is discharged whenever en is low. A glitch on en therefore forces a full
restart, and ready returns only when the current is back.

1.2 Ports
---------

The ports are listed below in symbol order.

====== ========= ====================================================
Port   Direction Function
====== ========= ====================================================
en     input     Enable, VDD levels
ready  output    High when en is high and the bias is up
ibd    output    About 100 nA sourced into an NMOS diode (0.3 to 0.8 V)
ibt    inout     About 100 nA sunk from a PMOS diode at VDD
VDD    inout     Supply, 1.6 V to 2.0 V
VSS    inout     Ground
====== ========= ====================================================

1.3 Measured figures
--------------------

The figures below come from ``signoff sim build/scratch/timer.toml bias
--corner CORNER`` run on 2026-12-22 on the schematic netlist. The
configuration is a scratch file that lists ulb_bias and ulb_tmr and the
testbench benches/bias.sp. Settling is counted from en crossing VDD/2 to
the last time ibd leaves a 5% band around its value at 60 us. idd is the
whole supply current at 60 us, including the ibt load on the same supply.

========== ========== ========= ====== ====== ====== ========
Corner     settle_us  ready_us  ibd_na ibt_na idd_na idd_off
========== ========== ========= ====== ====== ====== ========
tt         1.36       0.012     98.6   104.9  325.6  0.03 nA
ss_cold    1.39       0.017     87.5   90.3   285.6  0.02 nA
ff_hot     1.37       0.009     111.4  121.8  373.0  0.13 nA
========== ========== ========= ====== ====== ====== ========

The temperature and supply behaviour of ibd was taken from a scratch
operating-point sweep at tt (not a committed testbench), with the bias
loads of the testbench. The values are in nA.

======= ===== ===== =====
VDD     0 C   27 C  70 C
======= ===== ===== =====
1.6 V   98.0  97.0  94.7
1.8 V   99.6  98.6  96.2
2.0 V   101.2 100.1 97.7
======= ===== ===== =====

An en pulse pattern was also run in a scratch transient at tt only. A
20 ns low glitch on en dropped ready at once, and ready was high again
80 ns after en returned, with ibd above its final value. A 20 ns high
pulse on en from the disabled state left ready low.

1.4 Notes
---------

ready rises during the start-up surge, about 10 ns after en, because ibd
is then well above its final value. ibd reaches its 5% band only after
about 1.4 us. A user that needs the settled current must wait for that
time after ready.

At enable, ibd carries a surge of several microamps for about 100 ns into
the delay element's diode.

The supply current at ff_hot (373 nA) is above the 0.35 uA budget. The
budget holds at tt and ss_cold.

2. ulb_tmr
==========

2.1 Design
----------

The on-time is set by comparing a capacitor ramp with a DAC threshold.
The timer's own PMOS diode (W=1 L=1) takes about 100 nA from ulb_bias
through ib. A 2:1 NMOS step feeds a second PMOS diode of four units
(about 43 nA), and every DAC bit and the ramp source are copies of one
unit of that diode (W=0.42 L=1, about 10.7 nA). The DAC sources code
times one unit, plus a pedestal of about half a unit, into 950 um of
res_high_po_0p35, so one code is about 10 mV. The ramp source (28 units)
charges a 5 um by 5 um cap_mim_m3_1 at about 5 mV/ns. The step is then
set by the product of the threshold resistor and the ramp capacitance,
and by the unit count ratio.

The comparator has a PMOS input pair, an NMOS mirror load and an NMOS
second stage. It runs at 150 nA while en is high and gets about 4 uA
through a poly resistor while pon and en are both high. A current mirror
was tried for the boost, but switching its large gate capacitance
disturbed ib. A 150 fF MIM capacitor on the threshold node reduces the
kickback from the pair's tail node. The stage-1 output is held at VSS
while pon is low, so every code starts from the same state.

The ramp is held at VSS while pon is low. A cross-coupled NOR latch sets
toff on the comparator output or on the one-shot and clears it while pon
is low. The one-shot charges 200 fF through 1.7 mm of res_high_po_0p35
from VDD during pon and uses no bias current.

When en is low, the diode, the DAC, the ramp source and the comparator are
switched off, and ib is left to fall to VSS.

2.2 Ports
---------

The ports are listed below in symbol order.

=========== ========= ==============================================
Port        Direction Function
=========== ========= ==============================================
pon         input     High while the pFET is on; starts the ramp
en          input     Enables the bias, DAC and comparator
code5..0    input     On-time code, settled 900 ns before pon
ib          inout     Bias input, PMOS diode at VDD
toff        output    Rises when the on-time has elapsed, falls with pon
VDD         inout     Supply, 1.6 V to 2.0 V
VSS         inout     Ground
=========== ========= ==============================================

2.3 Measured figures
--------------------

The figures below come from ``signoff sim build/scratch/timer.toml tmr
--corner CORNER`` run on 2026-12-22 on the schematic netlist with the
testbench benches/tmr.sp. The timer is fed by ulb_bias. The on-time is
taken from pon to toff, both through VDD/2. The one-shot figure is
measured with en low and ulb_bias disabled. idd_avg is the timer supply
averaged over one 20 us cycle at code 27 with en high for 1.1 us and pon
for 60 ns. Times are in ns and currents in nA.

==================== ====== ======= ======
Figure               tt     ss_cold ff_hot
==================== ====== ======= ======
offset_ns            5.87   9.05    4.09
step01_ns            1.80   2.01    1.62
step12_ns            2.12   2.59    1.77
step3132_ns          1.99   3.68    1.00
step_ns (average)    1.99   2.54    1.58
max_ns (code 63)     131.3  169.3   103.3
oneshot_ns           248.5  303.2   194.9
idd_avg_na           84.3   63.8    162.5
==================== ====== ======= ======

The on-time bench uses a maximum time step of 0.2 ns. A 2 ns maximum step
let the toff latch flip without a comparator output at ff_hot.

2.4 Open items
--------------

The following targets are not met in this cut:

- The offset is 5.9 ns at tt and 9.0 ns at ss_cold, above 3 ns to 5 ns.
- The average step is 27% high at ss_cold and 21% low at ff_hot. The
  threshold resistor and the ramp capacitor move together by about 19%
  at these corners, and the comparator delay grows with the input
  common-mode level.
- At ff_hot, code 32 is only 1.0 ns longer than code 31. The threshold
  step from 31 to 32 is about 0.6 of the average step there.
- At tt, code 63 gives 131.3 ns, 0.6 ns short of 126 ns plus the offset.
  At ff_hot it gives 103.3 ns.
- The one-shot is 303 ns at ss_cold, just over 300 ns.

Mismatch was not simulated for either block.
