=====================================
Bias and on-time timer (first cut)
=====================================

1. ulb_bias
===========

1.1 Design
----------

The core is a self-biased current reference of about 50 nA per branch.
Its NMOS diode (nfet_01v8) and the degenerated device (nfet_01v8_lvt,
four times the diode's width, sources on 2.6 mm of res_high_po_0p35) set
the resistor voltage to the threshold difference of the two device types
plus a PTAT term from the 1:4 ratio. The threshold difference falls with
temperature and the PTAT term rises, so the core current is nearly flat
from 0 C to 70 C. A 1:1 PMOS mirror closes the loop.

Both outputs are twice the core current. ibd is sourced by a PMOS copy and
is meant for the NMOS diode of the delay element. ibt is sunk by an NMOS
copy from the timer's PMOS diode.

Every PMOS device on the gate line pg is built from one unit, a pfet_01v8
of W 0.42 um and L 7.5 um. The core pair, its copies and the ibd source
are four units in series (L 30 um), and ibd has two such stacks in
parallel. At 50 nA a stack runs in strong inversion, where a threshold
error moves the current far less than in the weak inversion of the first
cut's mirror (W 2 um to 4 um, L 4 um). The comparison copies use the same
unit, so they track the core over the corners. The NMOS devices on n1 keep
L 2 um and have three times the width of the first cut, in fingers of
2 um. Section 1.4 gives the share of each device in the spread of ibd and
ibt.

When en is low, pg is pulled to VDD, n1, ibd and ibt are pulled to VSS,
and every branch is off. At en rising, a start-up flag node (st) is
released from VSS and the kick transistor MNK ties pg to n1 until a
two-unit copy of the core current charges st. With pg tied to n1, the
stacks and the NMOS diodes share the supply, so the core leaves the kick
below its final current at every corner and approaches it from below. The
kick path carries no current after start-up. A kick to VSS, as in the
first cut, left the long stacks at up to seven times the final current,
and settling then took 12 us to 21 us at tt in scratch runs.

ready is set by a filtered flag. Two comparisons decide whether the filter
capacitor may charge:

- At det, a copy of 0.8 times the core current (MPR, five units in series)
  is set against a half-size replica of the degenerated branch (MNR) on its
  own resistor. The replica follows n1 only weakly, so the copy wins only
  when the core current is above roughly 60% of its final value.
- At lag, one core copy (MPQ) is set against twice the NMOS diode (MNQ).
  lag is high while n1 trails pg, which is the case while a slow start
  holds pg low.

While det is high and lag is low, MPF charges the 1.3 pF MIM capacitor CF
through 4.6 mm of res_high_po_0p35. Otherwise MNF discharges it at once.
The RC time is about 5 us. ready is the filtered flag gated with en. Once
the filter has tripped, MNH adds one more resistor unit (R7) to the
replica, which lowers the trip point for hysteresis, and the lag copy is
switched off. MPQ is switched off at its gate: MNQG disconnects the gate
(qg) from pg and the weak MPQU then pulls it to VDD. In scratch runs,
cutting MPQ at its source or drain moved its channel charge onto pg and
stepped ibd by 6% to 13% after ready, and a strong MPQU pulled pg up
through MNQG before it had opened. MPQE holds qg at VDD while en is low. A
glitch on en discharges the filter and restarts the core, so ready returns
only after a full start-up.

1.2 Ports
---------

The ports are listed below in symbol order.

====== ========= ====================================================
Port   Direction Function
====== ========= ====================================================
en     input     Enable, VDD levels
ready  output    High when en is high and the bias has settled
ibd    output    About 100 nA sourced into an NMOS diode (0.3 to 0.8 V)
ibt    inout     About 100 nA sunk from a PMOS diode at VDD
VDD    inout     Supply, 1.6 V to 2.0 V
VSS    inout     Ground
====== ========= ====================================================

1.3 Devices
-----------

The table below lists the devices that set the currents and the
comparisons. Switches and logic are minimum size (W 0.42 um, L 0.15 um)
unless listed.

======== ============= ================================ ==============================
Device   Type          Size (um)                        Function
======== ============= ================================ ==============================
MP1      pfet_01v8     4 units in series                core mirror into MN1
MP2      pfet_01v8     4 units in series                core diode (pg)
MPD      pfet_01v8     4 units in series, 2 in parallel ibd, twice the core
MPS      pfet_01v8     2 units in series                start flag st
MPR      pfet_01v8     5 units in series                det copy, 0.8 times the core
MPQ      pfet_01v8     4 units in series                lag copy, gate qg
MN1      nfet_01v8     W 6 (3 x 2), L 2                 core diode (n1)
MN2      nfet_01v8_lvt W 24 (12 x 2), L 2               degenerated core device
MNT      nfet_01v8     W 11.88 (6 x 1.98), L 2          ibt, twice the core
MNR      nfet_01v8_lvt W 12 (6 x 2), L 2                det replica, half of MN2
MNQ      nfet_01v8     W 12 (6 x 2), L 2                lag reference, twice MN1
MNK      nfet_01v8     W 0.42, L 4                      kick, pg to n1
MPQU     pfet_01v8     W 0.42, L 2                      parks qg at VDD after ready
MPQE     pfet_01v8     W 0.42, L 1                      qg to VDD while en is low
R1, R2   res_high_po   0.35 x 1300 each                 core resistor
R3 to R7 res_high_po   0.35 x 1430 each                 replica resistor and hysteresis
======== ============= ================================ ==============================

The resistors were shortened from 1400 um and 1540 um, and the MNT fingers
from 2 um, to bring ibd and ibt back within 3% of the first cut at every
corner. The wider NMOS devices and the stacks together had lowered both
currents by about 7%.

1.4 Measured figures
--------------------

The figures come from the testbench benches/bias.sp, run with ``signoff
sim build/scratch/bias.toml bias --corner CORNER`` on 2026-12-23 on the
schematic netlist. The scratch configuration holds the four corners of
the sign-off. Every node starts at 0 V and en rises at 1 us. Settling is
counted from en crossing VDD/2 to the last time ibd leaves a 5% band
around its value at 60 us. ready_frac is ibd at the rise of ready divided
by that final value, and ready_drops counts the falls of ready after its
first rise. idd is the whole supply current at 60 us, including the ibt
load on the same supply.

The nominal figures at the four corners are given below.

========== ========= ======== ========== ====== ====== ======
Corner     settle_us ready_us ready_frac ibd_na ibt_na idd_na
========== ========= ======== ========== ====== ====== ======
tt         7.32      7.23     0.948      99.4   106.1  325.0
ss_cold    10.66     10.69    0.951      88.6   89.4   283.6
ss_hot     5.51      7.02     0.973      86.5   95.5   284.9
ff_hot     3.83      4.58     0.967      110.7  124.3  371.5
========== ========= ======== ========== ====== ====== ======

The same bench was run with ``--samples 30`` at the four corners and at
the supply and temperature pairs that the corners do not cover (``--at
vdd=1.6 --at temp=0`` and so on). The table gives the range over the 30
samples and the standard deviation of ibd and ibt over their mean. ready
rose in every sample and never fell.

=================== ============ ============ ============== ======== ========
Corner              settle_us    ready_us     ready_frac     ibd (%)  ibt (%)
=================== ============ ============ ============== ======== ========
tt                  7.23 to 7.74 7.04 to 7.63 0.941 to 0.956 2.16     4.05
ss_cold             10.5 to 11.1 10.4 to 11.2 0.943 to 0.959 2.17     4.34
ss_hot              5.27 to 5.95 6.76 to 7.37 0.968 to 0.978 2.14     3.77
ff_hot              3.41 to 4.30 4.41 to 4.82 0.958 to 0.974 2.51     4.11
ff, 1.6 V, 0 C      7.62 to 8.23 7.22 to 7.79 0.934 to 0.950 2.19     4.28
ff, 1.6 V, 70 C     8.29 to 8.62 6.93 to 7.53 0.922 to 0.939 2.56     4.16
ss, 2.0 V, 0 C      6.51 to 6.80 6.91 to 7.60 0.957 to 0.968 2.14     4.31
=================== ============ ============ ============== ======== ========

With ``--samples 100`` at tt and ff_hot the spread of ibd is 1.80% and
2.02%, and that of ibt 3.69% and 3.52%, so the first 30 samples read about
a fifth high. The first cut gave 6.1%, 6.6%, 5.8% and 5.7% for ibd and
8.3%, 8.9%, 7.7% and 7.8% for ibt over the same 30 samples at the four
corners (same command on the first-cut netlist, 2026-12-23).

The dead-time bench was run with 30 samples on both cuts (``signoff sim
build/scratch/dt.toml dtedge --corner tt,ss_cold,ff_hot --samples 30``, a
scratch configuration with the drawn delay element, 2026-12-23). The table
gives the mean, the standard deviation and the greatest value of the
dead-time error in ns, each cell with the first cut's figure before this
cut's. With the first cut, 2 of the 30 runs at ss_cold
failed in the 150 mV edge, so its ss_cold figures cover 28 samples.

========== ========= ============= ============= =============
Corner     Vin (mV)  Mean          Sigma         Greatest
========== ========= ============= ============= =============
tt         20        0.933, 0.767  0.277, 0.166  1.62, 1.10
ss_cold    20        1.951, 1.628  0.365, 0.223  2.98, 2.22
ff_hot     20        0.661, 0.580  0.252, 0.158  1.25, 0.82
tt         150       0.106, 0.069  0.076, 0.052  0.27, 0.18
ss_cold    150       0.027, -0.051 0.096, 0.070  0.28, 0.17
ff_hot     150       0.236, 0.222  0.059, 0.038  0.36, 0.28
========== ========= ============= ============= =============

The 20 mV error at ss_cold still reaches 2.22 ns against the +2 ns limit,
and every 20 mV spread is above the 0.13 ns that the dead-time budget
allows.

The share of each device group was found by a least-squares fit of the
relative ibd and ibt of 100 samples at tt against the threshold offset
that the kit drew for each device (a scratch copy of the bench that prints
every device's delvto, ``signoff sim build/scratch/bias.toml biasdv
--corner tt --samples 100 --schematic``, 2026-12-23). The fit leaves
0.05% of ibd and 0.12% of ibt unexplained. The shares in % are given
below.

====== ===== =====
Group  ibd   ibt
====== ===== =====
MP2    1.33  1.26
MPD    0.73  0.05
MN1    0.67  3.11
MN2    0.54  0.54
MP1    0.29  1.27
MNT    0.00  1.71
====== ===== =====

The temperature and supply behaviour of ibd was taken from the same
testbench at tt with ``--at vdd=1.6,1.8,2.0 --at temp=0,27,70`` on
2026-12-23. The values are in nA. ibd rises by 3.0% from 1.6 V to 2.0 V at
27 C, against 3.2% in the first cut.

======= ===== ===== =====
VDD     0 C   27 C  70 C
======= ===== ===== =====
1.6 V   99.7  97.9  94.3
1.8 V   101.3 99.4  95.8
2.0 V   102.7 100.8 97.1
======= ===== ===== =====

1.5 Notes
---------

ready rises 4.4 us to 11.2 us after en. In the converter runs en rises
10 us before the first CLK rising edge, so at ss_cold ready can miss that
edge and the search then starts one cycle later. The first cut took 2.8 us
to 5.1 us. The stacks put more gate area on pg and have less
transconductance at 50 nA than the short mirror, so the loop settles more
slowly. Stacks of 40 um settled in 17.0 us at ss_cold (nominal, scratch
variant, 2026-12-23) and were not kept.

The timer bench starts the bias 10 us before the first timer cycle. Its
figures with the first cut and with this cut are given below, in ns for
times and in nA for the supply (``signoff sim build/scratch/bias.toml tmr
--corner tt,ss_cold``, 2026-12-23).

=========== ========= ========= ============== ==============
Figure      tt, first tt, this  ss_cold, first ss_cold, this
=========== ========= ========= ============== ==============
offset_ns   3.61      3.59      5.30           5.57
step01_ns   1.90      2.05      1.81           1.68
step12_ns   2.29      2.29      2.11           2.16
step3132_ns 2.11      2.13      2.11           2.06
step_ns     2.100     2.116     2.083          2.102
max_ns      135.9     136.9     136.5          138.0
idd_avg_na  378.6     400.6     252.6          266.8
oneshot_ns  251.1     251.1     276.8          276.8
=========== ========= ========= ============== ==============

The longer on-time at code 63 and the higher timer supply come from the
larger NMOS devices on n1. A scratch cut with the first-cut NMOS devices
and the same PMOS stacks moved the timer's figures by at most 0.3 ns, but
gave 1.96% for ibd and 6.6% for ibt at tt over 100 samples (2026-12-23).

Under the planted fault tests/faults/bias_kick_polarity.patch, which
removes the kick at enable, the core no longer creeps up, because the
long stacks leak too little at a mid-rail pg. ibd stays below 20 nA at
every corner, the bench prints no settling time and ready never rises
(``signoff sim build/scratch/fault.toml bias --corner
tt,ss_cold,ss_hot,ff_hot`` on the patched copy, 2026-12-23). The sign-off
fault check counts only a row that goes from a passing to a failing
figure, so bias_startup no longer catches the fault, and that miss is
listed in signoff/pending. The same slip runs the kick while the bias is
disabled, where MNK ties the mirror gate, pulled to VDD, to the diode node,
pulled to VSS. The disabled current is then 10.3 to 18.4 uA at tt against
at most 1,000 nA (``signoff sim signoff/uluboost.toml idis --corner tt`` on
a patched copy, 2026-12-23), so a second fault entry holds the same patch
to idle_disabled.

The det comparison stays on after ready is up and costs about 40 nA at
tt. A scratch variant of the first cut that latched the filter and
switched both branches off at once saved 20 nA at tt, but the charge moved
by the switches kicked ibd to 133% of its final value 4 us after en.

The supply current at ff_hot (371 nA) is above the 0.35 uA budget. The
budget holds at tt, ss_cold and ss_hot. The disabled current of the whole
IP (benches/idis.sp) is 1.24, 0.57, 2.86 and 32.0 nA at tt, ss_cold,
ss_hot and ff_hot, against 1.23, 0.55, 2.65 and 31.9 nA with the first
cut (``signoff sim build/scratch/bias.toml idis --corner
tt,ss_cold,ss_hot,ff_hot``, 2026-12-23).

The slow start-up costs few time points. With the dead-time bench's
options (Gear, trtol 3, 1 us maximum step) and the delay element's diode
as load, the bias alone takes 224 points over 21 us against 165 for the
first cut (probe deck run with ``ngspice -b`` at tt, 2026-12-23). The
dead-time bench takes 3,114 points an edge at tt with this cut and 3,082
with the first cut, because the damper released LX at the rise of run and
LX rang for about 6 us (doc/failures/30_bias_start_cost.rst). With the
damper held until the first NON it takes 978 points at tt.

2. ulb_tmr
==========

2.1 Design
----------

The on-time is the time that a capacitor ramp takes to reach a threshold
set by a 6-bit current DAC into a resistor, plus the comparator and latch
delay. The ramp capacitor is the gate oxide of an nfet_01v8 held in
inversion (gate at VDD, source and drain on the ramp), and the threshold
resistor is 1.64 mm of n+ diffusion (res_generic_nd, W 0.42 um, about
450 kohm). Neither moves with the process corner, unlike the poly resistor
and the MIM capacitor of the first cut, so the step follows only the
temperature coefficient of the diffusion (about +0.14%/K). The ramp source
and every DAC weight are copies of one unit current, so the bias current
cancels out of the step.

Every current source is one unit cell, a pfet_01v8 (W 0.42 um, L 1 um)
behind its own switch. Bit k of the DAC is 2^k such cells, so the carry
from code 31 to 32 compares 31 cells with 32 identical ones and does not
depend on how the corner models treat finger counts. The unit diode has ten
cells and takes 200 nA from an NMOS mirror on ib, which gives about 20 nA a
cell and about 9 mV a code at the threshold. The ramp source has twelve
cells behind a cascode whose gate is at VSS, which keeps the ramp swing off
the common gate node (bp2). One pedestal cell adds about one unit to the
threshold, which sets the code-0 on-time.

When en rises, bp2 must come down from VDD. For about 140 ns, timed by an RC
on en, a kick sink mirrored from nx pulls bp2 at about ten times the diode
current. The DAC switches close only when the kick ends, so the threshold
does not overshoot. The threshold then settles with a time constant of
about 190 ns, because the junction capacitance of the diffusion resistor
sits on it. In a scratch transient at tt (code 31, schematic, 2026-12-22),
bp2 was within 0.1 mV and the threshold within 1.0% of their values 2.5 us
after en when 1 us had passed. The same 1 us passes from act to pon in the
converter, so the benches see the same error.

The comparator has a pfet_01v8 input pair (W 2 um, L 0.3 um) over an lvt
NMOS mirror. A standby tail current of about 1 uA flows from VDD through a
poly resistor for the whole active window, and a boost through a second
poly resistor (about 11 uA at ss_cold and 33 uA at ff_hot, estimated from
the tail voltage) is added while pon and en are high. The
standby current keeps the tail step at pon small, because that step couples
into both inputs. The second stage is an lvt NMOS against a load of about 10 nA.
The ramp and the first-stage output are held at VSS while pon or en is low.

A cross-coupled NOR latch sets toff on the comparator trip or on the
one-shot and clears it while pon is low. The one-shot charges an nfet_01v8
gate-oxide capacitor (W 5 um, L 4.3 um) from VDD through 1.72 mm of
res_high_po_0p35 while pon is high, and it uses no bias current.

When en is low, every bias node and every internal gate is held at a rail.
ib, nx and the comparator mirror node are pulled to VSS, so the sink in
ulb_bias carries no current while the bias runs between active windows. bp2
is pulled to VDD, and every unit switch, the tail switches and the switch
under the second stage are open. The switches that still see VDD across a
path to VSS while off have L 0.5 um, because at their minimum length the
timer drew 37 nA with en low at ff_hot (scratch run of benches/tmr.sp,
2026-12-22).

2.2 Ports
---------

The ports are listed below in symbol order. They are unchanged from the
first cut.

=========== ========= ==============================================
Port        Direction Function
=========== ========= ==============================================
pon         input     High while the pFET is on; starts the ramp
en          input     Active window; enables the bias, DAC and comparator
code5..0    input     On-time code, settled 900 ns before pon
ib          inout     Bias input, about 100 nA into a PMOS diode at VDD
toff        output    Rises when the on-time has elapsed, falls with pon
VDD         inout     Supply, 1.6 V to 2.0 V
VSS         inout     Ground
=========== ========= ==============================================

2.3 Measured figures
--------------------

The figures below come from ``signoff sim build/scratch/tmr/tmr.toml tmr
--corner tt,ss_cold,ss_hot,ff_hot -j 2``, run on 2026-12-22 on the
schematic netlist, with the other cells as committed in e873dcc. The
configuration is a scratch file with the four corners of the
specification, ss_hot included. benches/tmr.sp feeds the timer from
ulb_bias, which is enabled 10 us before the timer's en. Each code starts
from a fresh transient, en rises 1 us before pon, and the on-time is taken
from pon to toff through VDD/2. The one-shot is measured with en low and
ulb_bias disabled. idd_avg is the timer supply averaged over one 20 us
cycle at code 27 with en high for 1.1 us and pon for 60 ns. idd_off is
its supply with en low after that cycle while the bias runs, and idd_dis
the same with the bias disabled too. Times are in ns and currents in nA.
The bench forces a time point every 0.5 ns from pon onwards. Run on the
first cut at tt, it matched the former 0.2 ns maximum step within 0.06 ns.

The figures at the four corners are given below.

=============== ====== ======= ====== ======
Figure          tt     ss_cold ss_hot ff_hot
=============== ====== ======= ====== ======
offset_ns       3.70   5.53    3.88   3.31
step01_ns       1.98   1.88    2.04   2.32
step12_ns       2.22   2.10    2.30   2.33
step3132_ns     2.05   2.04    2.16   2.14
step_ns         2.077  2.054   2.184  2.149
max_ns          134.6  135.0   141.5  138.7
oneshot_ns      251.1  276.8   293.2  221.4
idd_avg_na      219    157     270    305
idd_off_na      0.28   0.21    0.52   0.62
idd_dis_na      0.28   0.20    0.52   0.61
=============== ====== ======= ====== ======

The bench sets its time step with sines on capacitors (doc/time_step.rst,
section 4). The table above was taken with the earlier settings, which
read the on-time at code 63 up to 2.1 ns long. The rows sweep Vout 1.6 and
2.0 V and 0 and 70 C at tt, ss_cold and ff_hot, each with its R and C
corner, so every process is covered. The sweep at ss_hot would repeat the
one at ss_cold. The figures below come from ``signoff sim
signoff/uluboost.toml tmr -j 2`` on the cells of commit 861878e with the
new bench, 2026-12-23.

=============== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ==========
Process         tt    tt    tt    tt    ss    ss    ss    ss    ff    ff    ff    ff    limit
Vout (V)        1.6   2.0   1.6   2.0   1.6   2.0   1.6   2.0   1.6   2.0   1.6   2.0
Temperature (C) 0     0     70    70    0     0     70    70    0     0     70    70
=============== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ==========
offset_ns       4.61  3.42  4.22  3.17  5.52  4.15  5.07  3.88  3.76  2.75  4.41  3.35  3 to 5
step01_ns       1.78  1.87  2.05  2.05  1.71  1.83  1.94  2.02  1.90  1.95  2.32  2.30  1.6 to 2.4
step12_ns       2.12  2.12  2.34  2.36  2.06  2.10  2.29  2.33  2.16  2.16  2.34  2.35  1.6 to 2.4
step3132_ns     2.11  2.04  2.18  2.18  2.16  2.05  2.22  2.17  2.03  1.99  2.15  2.13  1.6 to 2.4
step_ns         2.057 1.998 2.204 2.180 2.052 2.002 2.204 2.183 2.066 1.983 2.178 2.150 1.6 to 2.4
max_ns          134.2 129.3 143.1 140.5 134.8 130.3 143.9 141.4 133.9 127.7 141.6 138.8 129 or more
oneshot_ns      245.3 241.6 267.3 260.1 276.8 272.7 298.8 293.2 213.5 206.5 232.3 221.4 300 or less
idd_off_na      0.22  0.47  0.25  0.51  0.21  0.51  0.24  0.54  0.22  0.45  0.39  0.67
=============== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ==========

benches/tmrcycles.sp runs five 20 us cycles at code 27 and Vin 100 mV
with ulb_bias, ulb_seq, ulb_dly, the switches, the comparator and the
damper as in the converter, and fixed code and legs in place of the
controller. act comes from ulb_seq and pon from the on-latch. The cycle
ends at the pon fall, because toff clears itself through the on-latch
within a few hundred picoseconds, and the bench fails any cycle in which
pon ends without a trip. The figures below come from ``signoff sim
build/scratch/tmr/tmr.toml tmrcycles --corner tt,ss_cold,ss_hot,ff_hot
-j 2``, run on 2026-12-22.

The pon width of each cycle is given below in ns, with the spread over the
five cycles and the timer supply with act low between cycles 4 and 5.

======= ======= ======= ======= ======= ======= ========= =======
Corner  Cycle 1 Cycle 2 Cycle 3 Cycle 4 Cycle 5 Spread    Idle nA
======= ======= ======= ======= ======= ======= ========= =======
tt      62.14   62.00   62.25   61.97   62.00   0.28      0.30
ss_cold 62.56   61.91   61.91   61.98   61.90   0.66      0.21
ss_hot  65.70   65.26   65.23   65.28   65.20   0.50      0.54
ff_hot  64.17   64.15   64.18   64.18   64.00   0.18      0.64
======= ======= ======= ======= ======= ======= ========= =======

benches/conv20.sp was also run with the reworked timer at tt and ss_cold
(``signoff sim build/scratch/tmr/tmr.toml conv20 --corner tt,ss_cold
-j 2``, 2026-12-22). Both locked at cycle 9 and then tracked between
codes 2 and 3. After lock the turn-off current stayed within -0.17 to
+0.23 mA at tt and -0.32 to +0.03 mA at ss_cold, and the dead-time error
within 0.19 to 0.21 ns and 0.88 to 0.91 ns. The other converter benches and
the other corners were not run.

2.4 Open items
--------------

The following rows are not met on the schematic:

- The code-0 on-time is 5.52 ns at ss_cold and 5.07 ns at ss, 1.6 V,
  70 C, above 5 ns, and 2.75 ns at ff, 2.0 V, 0 C, below 3 ns (the table
  of the new bench above). At
  1.6 V the input pair's tail sits about 1.1 V above VSS, which leaves
  less than 0.5 V across the boost resistor, so the comparator is slowest
  there. A probe at code 0 showed the ramp crossing the threshold 1.9 ns
  after pon at both extremes. From the crossing to the fall of o2 took
  3.0 ns at ss, 1.6 V, 0 C and 0.7 ns at ff, 2.0 V, 0 C, because o1 must
  climb from VSS to the trip point of the lvt second stage on the current
  of the pair. Raising the pedestal moves the fast corners much more than
  ss at 1.6 V, so the 2.8 ns spread cannot be centred in the 2 ns window.
  Scratch runs on 2026-12-22 tried an lvt pair, wider and shorter pairs, a
  larger boost, a boost mirrored from the bias, a later release of the
  ramp or of o1, an offset current into o1, charge injected into the ramp,
  a weaker second-stage load and positive feedback in the mirror. The
  smallest spread that kept step01_ns at 1.6 ns or more was 2.64 ns. The
  runs and their figures are kept in the failure notes
  16_timer_comparator_headroom.rst and 17_timer_offset_third.rst.
- Code 63 gives 127.7 ns at ff, 2.0 V, 0 C, 1.3 ns short of 129 ns,
  because the step follows the diffusion's temperature coefficient
  (1.98 ns at 0 C) and the offset is lowest there. A threshold resistor of
  2 x 830 um met the row (129.1 ns) but raised step12_ns at ff_hot to
  2.41 ns with the earlier bench settings, so it was not kept.

step12_ns read up to 2.44 ns (tt, 2.0 V, 70 C) with the earlier bench
settings, against 2.37 ns in the reference run and 2.36 ns with the new
settings, so that row is met now. The ramp itself is about 8% slower below
0.1 V than near the top of its swing (0.19 ns/mV against 0.174 ns/mV in a
probe at tt, 2.0 V, 70 C). That fits the depletion and junction
capacitance of the MOS ramp capacitor to the substrate, which is largest
near 0 V, but the parts were not separated in a run. It is why the steps
at the lowest codes stay 0.1 to 0.2 ns above the average step.

The one-shot is met everywhere, but at ss, 1.6 V, 70 C it is 298.8 ns,
within 1.2 ns of its limit.

The timer supply averaged over a cycle at code 27 is 219 nA at tt and
305 nA at ff_hot, against 84 nA for the first cut. Most of it is the 20 nA
unit current, which the length of the diffusion resistor sets, the 1 uA
standby tail and the boost. Mismatch was not simulated, and of the
converter benches only conv20 at tt and ss_cold has been run.
