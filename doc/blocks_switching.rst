=====================================================
Power switches, dead time, comparator and timing glue
=====================================================

1. Power stage
==============

MN is an nfet_01v8 of 2.4 mm in 480 fingers of 5 um, which gives about
0.35 ohm at 1.6 V of gate drive. Its driver is a two-input NAND, a delay
section and three inverters with a taper of about five. The NAND takes NON
after run gating and the sensed MP gate, so MN can only turn on while MP
is off.

The delay section turns MN off through the same kinds of stages that close
MP, so the two paths follow each other over supply, temperature and
process. The NAND pull-up is a weak hvt device, so that its output a rises
about as late as noff. a then discharges node r through MR and RD
(res_high_po, about 30 kohm) against the gate capacitor MC, where the pFET
path discharges x through the legs. Two nor2_1 cells and an inv_2 follow,
loaded as the on-latch and the timer load qb and pon in ulb_dly, and the
middle taper stage has an hvt pull-up like the p1 stage of ulb_psw. RD sets
the 150 mV dead time. The last pull-up is a pfet_01v8_hvt to keep the
off-state leakage low, and the last pull-down returns to PGND.

MP is a pfet_01v8_hvt of 1.5 mm, about 3 ohm. Its conduction loss is small
at the on-times of this converter, and the high threshold keeps the leakage
at ff_hot near 2 nA. The last two driver stages sit in ulb_psw and run from
VOUT, so the gate swings exactly to the source.

While the converter is disabled, and in the idle part of every cycle, each
gate of both switches and of their drivers sits at a rail (ng at PGND, the
MP gate at VOUT), so neither block has a floating node. What they draw is
the off-state leakage of the driver devices, which grows steeply with
temperature. A pfet_01v8 at the minimum length of 0.15 um leaks about
26 nA/um when off at ff, 2.0 V and 70 C, against under 0.01 nA/um for the
pfet_01v8_hvt and 0.05 nA/um for the nfet_01v8. Every pFET of the two
blocks that is off in idle is therefore a pfet_01v8_hvt. This includes
XMP1 of ulb_psw, which pulls p1 up for the MP turn-on and is 20 um wide to
match the drive of a 14 um pfet_01v8, so the dead time is unchanged within
0.04 ns.

The table below gives the current with EN low, averaged over one clock
period, as the sum of the device drain currents from the supply in each
block. It comes from a scratch copy of the disabled-current testbench with
the cells of commit b75e36b and the new XMP1 of both blocks (``signoff sim
build/scratch/leak/leak_h3a.toml leakdev --corner CORNER``, with ``--at
temp=37`` for the row at 37 C, 2026-12-22).

=================== ========= ========= =========
Condition           ulb_nsw   ulb_psw   whole IP
=================== ========= ========= =========
tt                  0.02 nA   0.04 nA   1.4 nA
ss_cold             0.01 nA   0.00 nA   0.5 nA
ss_hot              0.05 nA   0.23 nA   2.6 nA
ff, 2.0 V, 37 C     0.04 nA   0.38 nA   8.3 nA
ff_hot              0.43 nA   3.6 nA    31.8 nA
=================== ========= ========= =========

1.1 MN turn-off delay
---------------------

The table below gives, for one MN turn-off at 150 mV with six legs, the
time from the MN gate falling through VDD/2 to MP gate-on, the RC time
from a to r, and the dead-time error at 150 and 20 mV. The 150 mV error is
taken against the LX crossing of the same run with no legs, because the
fit of the dead-time bench failed where MP conducts before LX reaches
0.3 Vout (it has a fallback since). The runs are the dead-time bench with
a copy of its deck that saves the inner nodes (``signoff sim
signoff/uluboost.toml dtedge --corner CORNER --samples 0``, with ``--at``
for the crossings, 2026-12-23).

=============== ============= ========= ============ ===========
Setting         Gate-on after RC (ns)   150 mV error 20 mV error
                MN off (ns)             (ns)         (ns)
=============== ============= ========= ============ ===========
tt              0.24          0.73      -0.17        +0.58
ss_cold         0.28          0.86      -0.09        +1.65
ss_hot          0.16          0.82      -0.31        +0.30
ff_hot          0.38          0.65      -0.07        +0.30
ss, 2.0 V, 0 C  0.18          0.79      -0.28        +0.62
ss, 1.6 V, 27 C 0.24          0.86      -0.13        +1.33
ss, 1.6 V, 70 C 0.22          0.87      -0.16        +0.94
ff, 1.6 V, 0 C  0.38          0.65      +0.04        +0.86
ff, 1.6 V, 70 C 0.48          0.67      +0.13        +0.51
=============== ============= ========= ============ ===========

The spread comes from the resistor corner of RD, since the leg ramp on x
moves by less than 0.13 ns, and from the LX rise time, which grows from
0.35 ns at 1.6 V to 0.47 ns at 2.0 V (doc/failures/27_mn_delay_tracking.rst).

2. Dead-time element
====================

ulb_dly starts the dead time at the same edge of the gated NON that turns
MN off. The node x is precharged by MPRE while MN is on. When noff rises,
MSW pulls the common source node w to VSS and x is discharged by M0 and the
legs that the decoder selects. MPRE turns off two gate delays after noff
(through noffd) and is 4 um wide, so that it supplies the channel charge
that the legs draw from x as w falls, and x does not rise far above VDD. A
NOR gate detects x and sets the on-latch, which drives the first two pFET
driver stages. The delay is C V / I, with
the trip point a fraction of VDD and the leg current mirrored from
ulb_bias ibd, which is nearly flat in temperature.

2.1 Leg bias
------------

ib enters the diode MB1 (100 nA). MB2 copies about 2 uA into the PMOS fold
MB4, and MB5 returns twice that into the leg diode MB6. The enable switch
MB3 sits in the drain of MB2, so that the source and the gate charge of MB2
do not move at the start of each active window. In the sizing runs the
delay at 0 legs after the 1 us from NON rising to noff rising lay within
0.03 ns (tt) and 0.15 ns (ss_cold) of its value after 5 us. CB1 (MIM, 30 um by 30 um)
holds vb against the charge that the legs draw when w falls.

While en is low (disabled, or outside the active window) every bias node is
tied to a rail: MTP pulls b2 to VDD, and MTB and MTX pull vb and x to VSS.
noffd is high whenever en is low, so MTX never fights MPRE.

2.2 Current sources
-------------------

M0, the seven legs and the leg diode are built from one unit, an nfet_01v8
of W 0.8 um and L 3 um. The area matches M0 to MB6, the small width keeps
the drain load on x low, and L sets the channel charge that a leg draws
from x when it starts. The table below gives the devices of the element.

=========== ======================== ========================================
Device      Size                     Function
=========== ======================== ========================================
MB1         W 1, L 8                 input diode, 100 nA
MB2         W 9.4, L 4, nf 2         about 2 uA, shorter than MB1 to keep the
                                     gate load on ib small
MB4, MB5    W 16 and 32, L 4         PMOS fold, one to two
MB6         one unit                 leg diode, about 4.4 uA
M0          four units               always on, sets the 20 mV delay
MC1 to MC7  four units each          legs, switched in the source by MS1 to
                                     MS7 (W 2, L 0.15)
MSW         W 10, L 0.15             starts the delay with noff
MPRE        W 4, L 0.15, hvt         precharge, off with noffd
MTP, MTB,   W 0.42, L 0.15           off-state ties of b2, vb and x
MTX
=========== ======================== ========================================

2.3 On-latch
------------

The on-latch is reset-dominant. It is reset by toff, by NON high and by run
low. A second latch allows one set per cycle. It is armed by the NON pulse
and blocked by toff and by run low, so that a run that rises in the middle
of a cycle cannot set the latch.

2.4 Layout
----------

layout/ulb_dly.tcl draws the block in Magic from the kit's device
generators and sky130_fd_sc_hd cells, and writes build/layout/ulb_dly.mag.
The 39 units (M0, the legs, the diode, a dummy at each end and one on
either side of each M0 pair) stand in one row, turned by 90 degrees so that
the row is 74 um long. Each leg has two
units on each side of the diode in mirrored order, so that every leg and M0
share the centroid of the diode. x runs on metal2 straight over the
drains. All other nets reach the switches, the mirror and the logic through
a channel of metal3 tracks, and the set path of the latch runs on short
tracks over the logic. The block measures 9,180 um2, most of it the
channel and CB1. doc/ulb_dly_layout.png shows the layout.

signoff/ulb_dly.toml checks the drawn block alone: DRC, LVS, the
capacitance extraction and the locked row leg_resolution, on
benches/dly.sp (ulb_dly alone, kit inverters on noff, run and en, the first
two stages of ulb_psw and 2 pF on the MP gate, 100 nA into ib). The planted
fault tests/faults/ulb_dly_leg_cut.patch cuts leg 7 from its source, and
LVS catches it. `signoff run signoff/ulb_dly.toml` gave SIGNOFF PASS on
2026-12-22. Its extraction puts 37 fF of wiring on x.

2.5 Delay for each leg count
----------------------------

The delay from noff rising to pdrv falling on the extracted block is given
below in ns, from benches/dly.sp (tt, ss_cold and ff_hot from `signoff run
signoff/ulb_dly.toml`, ss_hot from `signoff sim build/scratch/dly.toml dly
--corner ss_hot`, 2026-12-22).

===== ======== ========= ========= =========
Legs  tt       ss_cold   ss_hot    ff_hot
===== ======== ========= ========= =========
0     3.14     3.85      2.97      3.13
1     2.45     3.07      2.31      2.41
2     2.10     2.66      1.98      2.04
3     1.89     2.43      1.78      1.83
4     1.75     2.26      1.65      1.69
5     1.65     2.14      1.56      1.60
6     1.58     2.06      1.49      1.54
7     1.53     2.00      1.44      1.49
===== ======== ========= ========= =========

The smallest step (leg_resolution, at least 10 ps) is 53 ps at tt, 53 ps at
ss_cold, 50 ps at ss_hot and 49 ps at ff_hot. The schematic alone has no
wiring on x, and its delays are about half of these (1.37 ns at 0 legs and
0.91 ns at 7 legs at tt), so every converter and dead-time run must use the
extraction.

2.6 Dead-time error
-------------------

The dead-time error of one MN turn-off with the extracted ulb_dly in place
is given below. It comes from a scratch copy of the dead-time bench of the
first delivery (codes 1 and 2 at 20 mV with M0 alone, codes 37 and 38 at
150 mV with six and seven legs), run on the current netlists of the other
blocks with `signoff sim build/scratch/dly.toml dtedge --corner CORNER
--samples 0`, 2026-12-22.

========= ============== ===============
Corner    20 mV (ns)     150 mV (ns)
========= ============== ===============
tt        +0.08          +1.13 to +1.17
ss_cold   +1.39          +1.80 to +1.88
ss_hot    -0.26          +1.05 to +1.12
ff_hot    -0.42          +0.95 to +1.00
========= ============== ===============

At 20 mV every corner lies inside -1.0 to +2.0 ns. At 150 mV tt, ss_cold
and ss_hot miss the +1.0 ns limit and ff_hot reaches it, because the fixed
part of the extracted delay (the noff edge, the channel charge that the
legs draw from x, and the set path) is about 1.1 ns at tt against 0.85 ns
on the schematic of the first delivery, and it grows at ss_cold. With all
seven legs the delay is 1.5 ns at tt, where the plan asks for 0.5 ns.

Under mismatch (30 samples at tt, `signoff sim build/scratch/dly.toml
dtedge --corner tt --samples 30`, 2026-12-22) the 20 mV error spreads from
-0.17 to +0.49 ns with a sigma of 0.157 ns, against 0.30 ns in the first
delivery and the 0.13 ns that the budget asks for. The 150 mV error spreads
from +1.05 to +1.33 ns (sigma 0.058 ns). ulb_dly alone with an ideal
100 nA into ib gives a sigma of 0.069 ns of the delay at 0 legs
(`signoff sim build/scratch/dly.toml dly --corner tt --samples 30`), so
most of the remaining spread comes from the other blocks of the bench.

2.7 Idle and disabled current
-----------------------------

The VDD current of ulb_dly alone is given below in nA, averaged from 6 us
to 10 us of a transient on the extracted block. In the idle case run is
high, one active window ends at 1.3 us and ib keeps its 100 nA. In the
disabled case run and en stay low and ib carries no current. The figures
come from a scratch bench outside the project, `signoff sim
build/scratch/dly.toml idle --corner CORNER`, 2026-12-22. ss_hot is ss at
2.0 V and 70 C.

========= ========= ==========
Corner    Idle      Disabled
========= ========= ==========
tt        0.09      0.08
ss_cold   0.06      0.06
ss_hot    0.14      0.13
ff_hot    0.59      0.38
========= ========= ==========

The first delivery drew 1.5 nA idle at tt and 32 nA at ff_hot in the same
bench, most of it through MPRE, which now has the high threshold.

3. Comparator
=============

ulb_cmp is a StrongARM latch with nfet_g5v0d10v5 input devices, because LX
swings 0.7 V beyond both rails. Two reset-dominant hold cells keep cmp_hi
and cmp_valid from the strobe until the clear pulse at the next NON falling
edge. Each stores its state on a node of about 30 fF (MIM) with a keeper of
an nFET of L 4 um and an hvt pFET of L 1 um, because cross-coupled NOR2
latches were flipped by the simulator inside one time step
(doc/failures/23_search_decision_ff_hot.rst). Both set gates are qualified
by the strobe, because the LX edge at MP turn-off couples into the
precharged output nodes through the input devices. A difference of 20 mV at
a common mode of 1.8 V resolves correctly at tt (block scratch run).

Between strobes the tail switch is off and the precharge devices hold op,
on, dp and dn at VDD, so every gate inside the comparator is at a rail. The
tail node follows VOUT less a threshold through the input device and
carries no current. With EN low the comparator draws 0.05 nA at tt and
0.37 nA at ff_hot (the scratch split run of section 1).

4. Timing glue and damper
=========================

ulb_seq gates NON with run, senses the MP gate for the interlock, and makes
the strobe, the clear pulse at the NON falling edge, the damper enable
(from cmp_valid to the next NON, only while the MP gate is high, held off
for about 1.3 ns after NON falls so that the stale cmp_valid of the last
cycle cannot pulse it) and the active window for the timer and the delay
bias (run high and the damper off). While run is low the damper is on
whatever cmp_valid holds, because the hold cells of ulb_cmp power up in
either state, and LX then sits at VIN. Every input of ulb_seq is driven at
all times, so no gate floats when the converter is disabled.

The strobe delay, the strobe width and the NON hold are set by chains of
four clkdlybuf4s50_1 cells. The dlygate4sd3_1 cell is not used, because
its pfet_01v8_hvt of W 0.42 um and L 0.5 um leaks about 1.6 uA in the ss
models at 2.0 V and 70 C, which made twelve of them draw 18.7 uA. The
timing is given below from a scratch testbench of ulb_seq alone
(``signoff sim build/scratch/bias/bias.toml seqt --corner CORNER``,
2026-12-22). The strobe delay is counted from the MP gate rising through
VDD/2. The hold and the end of the clear pulse are both counted from NON
falling, and the hold must outlast the clear pulse.

========= ========== ========== ========= ==========
Corner    Delay (ns) Width (ns) Hold (ns) Clear (ns)
========= ========== ========== ========= ==========
tt        1.67       1.55       1.26      0.69
ss_cold   2.82       2.62       2.06      1.15
ss_hot    1.58       1.47       1.24      0.68
ff_hot    1.19       1.12       0.96      0.50
========= ========== ========== ========= ==========

With EN low, ulb_seq draws 6.7 nA at tt and 7.8 nA at ss_hot, most of it
the charge that the NON edges move in the cells that NON drives. Without
those edges, in the idle part of an enabled cycle, it draws about 0.2 nA.

ulb_damp connects LX to VIN through an nfet_g5v0d10v5 of about 1 kohm,
which damps the 25 MHz ring of the inductor and the switch-node capacitance
after the decision. Its gate is driven to VSS whenever damp is low. With
EN low the damper draws 1.5 nA at tt and 24 nA at ff_hot.
