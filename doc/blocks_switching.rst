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
set gate of own devices detects x and sets the on-latch, which drives the
first two pFET driver stages. The delay is C V / I. The set gate trips at
about 0.4 VDD at every corner, so the swing of x is a fixed fraction of
VDD, and the leg current is a copy of ulb_bias ibd through mirrors built
from equal units.

2.1 Leg bias
------------

ib enters the diode MB1, a stack of eight units of W 1 um and L 4 um
(100 nA). MB2, three of the same units in parallel, copies 24 times that
(2.8 uA at tt) into the PMOS fold MB4, and MB5 returns 2.2 times the fold
current into the leg diode MB6 (6.1 uA at tt). MB6 is four units, two in
series and two in parallel, so it has the current density of one unit and
four times its area, and M0 carries 4.2 times its current (25.6 uA at tt)
because of the series pair. The long stack keeps gm/I at the output of the
first mirror low, and MB1 and MB2 share one unit, so their ratio no longer
rests on the L 8 to L 4 pair of the first drawn version. The stack still
raises the ratio by about 3 % from 0 to 70 C, against 0.3 % for a stack of
two. MB4 and MB5 share L 8 um. The enable switch MB3 sits in the drain of
MB2, so that the source and the gate charge of MB2 do not move at the start
of each active window. CB1 (MIM, 30 um by 30 um) holds vb against the
charge that the legs draw when w falls.

At each start of the active window the channel charge of MB2 lifts ib by
104 mV, and ib is still 0.6 mV high when noff rises 1 us later (tt). The
delay at 0 legs after the 1 us window is 0.09 ns (tt) and 0.06 ns
(ss_cold) shorter than after a 5 us window, against 0.03 and 0.15 ns in
the first drawn version. The stack sits at 0.73 V at tt and 0.77 V at
ss_cold, 0 C, which is the compliance that ulb_bias must give ibd.

The figures of this section come from scratch benches of
build/scratch/dlyh2.toml, run with `signoff sim build/scratch/dlyh2.toml
BENCH --corner CORNER` on 2026-12-23: chain (DC of the mirrors alone, and
an earlier version of it with stacks of one to twelve units), diag (inner
nodes of the dly bench) and d0 against d05 (0 legs, 1 us and 5 us
windows).

While en is low (disabled, or outside the active window) every bias node is
tied to a rail: MTP pulls b2 to VDD, and MTB and MTX pull vb and x to VSS.
noffd is high whenever en is low, so MTX never fights MPRE.

2.2 Current sources and set gate
--------------------------------

M0, the seven legs and the leg diode are built from one unit, an nfet_01v8
of W 0.8 um and L 3 um. The small width keeps the drain load on x low, and
L sets the channel charge that a leg draws from x and vb when it starts.
A larger unit was tried and rejected (section 2.6), so the area for
matching went into the leg diode instead. The table below gives the
devices of the element.

=========== ============================ ====================================
Device      Size (um)                    Function
=========== ============================ ====================================
MB1A to H   eight of W 1, L 4 in series  input diode, 100 nA
MB2         three of W 1, L 4            24 times ib, 2.8 uA at tt
MB3         W 2, L 0.15                  enable, in the drain of MB2
MB4         two of W 4, L 8              fold diode
MB5         four of W 4.4, L 8           2.2 times MB4
MB6         four units, 2 by 2           leg diode, 6.1 uA at tt
M0          four units                   always on, sets the 20 mV delay
MC1 to MC7  four units each              legs, switched in the source by MS1
                                         to MS7 (W 2, L 0.15)
MSW         W 10, L 0.15                 starts the delay with noff
MPRE        W 4, L 0.15, hvt             precharge, off with noffd
MSX         W 2, L 0.5, lvt              set gate, pull-up on x
MSR         W 2.5, L 0.15, hvt           set gate, pull-up on r, in series
MNX         W 4, L 0.5                   set gate, pull-down on x
MNR         W 0.65, L 0.15               set gate, pull-down on r
MTP, MTB,   W 0.42, L 0.15               off-state ties of b2, vb and x
MTX
=========== ============================ ====================================

The set gate is the NOR of x and r of the on-latch. It replaces a
sky130_fd_sc_hd__nor2_1, whose two high-threshold pull-ups in series
switched only once x was a threshold below VDD, so that the swing of x
hardly grew with VDD. With a low-threshold pull-up against a standard
nFET, both of L 0.5 um, the gate alone trips at 0.36 to 0.40 VDD on a
ramp of 0.23 V/ns (the slope that M0 gives) at 1.6 V at each process
between 0 and 70 C (scratch bench ramp of build/scratch/dlyh2.toml,
2026-12-23), with a gain that holds at 1.6 V, and the set path is one
gate shorter. MSR is a high-threshold device because it is off whenever r
holds the latch reset.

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
The 42 units (M0, the legs, the four diode units, a dummy at each end and
one on either side of each M0 pair) stand in one row, turned by 90 degrees
so that the row is 80 um long. Each leg has two units on each side of the
diode in mirrored order, so that every leg and M0 share the centroid of
the diode. The two series units of the diode next to its centre take
their drain to the middle node on metal1 beside the unit, under the x
bus.
The number of M0 units is the variable m0_units of the script, which
splits them on both sides of the diode. x runs on metal2 straight over the
drains. All other nets reach the switches, the mirror, the set gate and
the logic through a channel of metal3 tracks, and the set path of the
latch runs on short tracks over the logic. The units of MB1 are joined on
metal1, and the set-gate pFETs share the n-well of MPRE. The block
measures 234.7 um by 49.3 um (11,577 um2), most of it the channel and CB1.
doc/ulb_dly_layout.png shows the layout.

signoff/ulb_dly.toml checks the drawn block alone: DRC, LVS, the
capacitance extraction and the locked row leg_resolution, on
benches/dly.sp (ulb_dly alone, kit inverters on noff, run and en, the first
two stages of ulb_psw and 2 pF on the MP gate, 100 nA into ib). The planted
fault tests/faults/ulb_dly_leg_cut.patch cuts leg 7 from its source, and
LVS catches it. `signoff run -j 2 signoff/ulb_dly.toml` gave SIGNOFF PASS
on 2026-12-23. Its extraction puts 43 fF of wiring on x.

2.5 Delay for each leg count
----------------------------

The delay from noff rising to pdrv falling on the extracted block is given
below in ns, from benches/dly.sp (tt, ss_cold and ff_hot from `signoff run
-j 2 signoff/ulb_dly.toml`, ss_hot from `signoff sim
build/scratch/dlyh2.toml dly --corner ss_hot`, 2026-12-23).

===== ======== ========= ========= =========
Legs  tt       ss_cold   ss_hot    ff_hot
===== ======== ========= ========= =========
0     4.92     5.18      5.40      5.15
1     3.03     3.40      3.27      3.08
2     2.38     2.77      2.53      2.37
3     2.05     2.46      2.16      2.02
4     1.85     2.30      1.94      1.82
5     1.73     2.22      1.80      1.69
6     1.64     2.16      1.70      1.60
7     1.58     2.12      1.63      1.53
===== ======== ========= ========= =========

The smallest step (leg_resolution, at least 10 ps) is 64 ps at tt, 40 ps at
ss_cold, 73 ps at ss_hot and 65 ps at ff_hot, and at least 37 ps at every
crossing of the next table. The schematic alone has no wiring on x, so
every converter and dead-time run must use the extraction.

The table above was taken with MB5 at W 4.2 um. MB5 was then widened to
4.4 um to bring the 20 mV dead time down by 0.15 to 0.19 ns at the four
corners (the 150 mV one moved by 0.01 to 0.08 ns), which shortens every
delay by about 4 % of K. The sign-off run in CI of commit 823be0b
(2026-12-23) gives 4.77, 1.61 and 1.55 ns for 0, 6 and 7 legs at tt, 5.04,
2.14 and 2.11 ns at ss_cold and 4.99, 1.56 and 1.50 ns at ff_hot, with a
smallest step of 61.9, 36.3 and 61.9 ps. The tables of section 2.6 are
also from W 4.2 um.

2.6 Tracking of supply and temperature
--------------------------------------

The delay with n legs follows d(n) = F + K / (1 + n) within 0.02 ns at tt,
ss_hot and ff_hot, and within 0.05 ns at ss_cold, where the delays with
five to seven legs level off as vb sags under their channel charge. K is
the part that scales with the inverse of the leg current and must be
proportional to VDD and flat in temperature, because the LX rise time at
20 mV grows by about 29 % from Vout 1.6 to 2.0 V and hardly moves with
temperature. The table below gives F and K in ns, fitted by least squares
over 0 to 7 legs, with an ideal 100 nA into ib (`signoff sim -j 2
build/scratch/dlyh2.toml dly --corner C --at vdd=1.6,2.0 --at temp=0,70
--samples 0` for C in tt, ss_cold and ff_hot, 2026-12-23). The corner's
resistor and capacitor setting is kept.

======== ====== ====== ====== ====== ====== ======
Process  VDD    Temp   d0     d6     F      K
======== ====== ====== ====== ====== ====== ======
tt       1.6    0      4.77   1.80   1.31   3.47
tt       1.6    70     4.61   1.78   1.31   3.31
tt       2.0    0      5.33   1.59   0.97   4.36
tt       2.0    70     5.22   1.61   1.00   4.23
ss       1.6    0      5.18   2.16   1.62   3.55
ss       1.6    70     4.95   2.10   1.59   3.35
ss       2.0    0      5.51   1.69   1.06   4.46
ss       2.0    70     5.40   1.70   1.08   4.33
ff       1.6    0      4.54   1.66   1.19   3.36
ff       1.6    70     4.45   1.71   1.25   3.19
ff       2.0    0      5.22   1.54   0.93   4.30
ff       2.0    70     5.15   1.60   1.00   4.15
======== ====== ====== ====== ====== ====== ======

From 1.6 to 2.0 V, K grows by 25.7 to 29.9 %, which is +0.6 % to +3.9 %
from proportion (K / VDD within +-2.0 % of its mean at each process and
temperature). From 0 to 70 C, K falls by 3.0 to 3.5 % at 2.0 V and by 4.8
to 5.6 % at 1.6 V (within +-2.8 % of its mean). The first drawn version
gave -24 % to -4 % from proportion and -16.5 % to -8.5 % in temperature in
the same runs. About 3 % of the remaining temperature slope is the MB1
stack (section 2.1), and most of the rest is the trip of the set gate,
which rises by about 0.01 VDD from 0 to 70 C at 1.6 V. At tt and 1.8 V,
F is 1.10 ns and K 3.83 ns.

Under mismatch with an ideal ib, 30 samples of a scratch copy of the bench
at 0 legs (`signoff sim -j 2 build/scratch/dlyh2.toml d0 --corner C
--samples 30`, 2026-12-23) give a sigma of d0 of 0.066 ns at tt, 0.072 ns
at ss_cold and 0.067 ns at ff_hot, against 0.118 ns at tt for the first
drawn version and 0.090 ns with a leg diode of one unit. The spread from x
crossing 0.44 VDD to pdrv, which holds the set gate, has a sigma of 0.017
to 0.036 ns, the largest at ss_cold. The rest is the leg current. An
estimate from the kit's mismatch coefficients and the sensitivity of each
mirror gives about 1.0 % for the M0 to MB6 pair, 1.3 % for MB1 to MB2 and
0.5 % for the fold, about 1.7 % in all. The target of 0.06 ns is not met.
In prototype runs on an edited extraction a larger unit (W 1 um, L 4 um)
drew so much channel charge from vb when the legs start that the delays
with six and seven legs levelled off, a larger first mirror kicked ib for
longer than the 1 us window allows, and 3.6 pF more on vb did not charge
within the window on the present leg-diode current (d0 15 ns at tt).

2.7 Dead-time error
-------------------

The dead-time error of one MN turn-off with the extracted ulb_dly in place
is given below in ns, from the dead-time bench of the project (the code
pair that each corner's converter tracks, which decodes to M0 alone at
20 mV and to six legs at 150 mV at every corner), run with
`PYTHONPATH=python signoff sim signoff/uluboost.toml dtedge --corner
CORNER --samples 0`, 2026-12-23.

========= ============ =============
Corner    20 mV        150 mV
========= ============ =============
tt        +0.77        +0.16
ss_cold   +1.03        +0.11
ss_hot    +1.38        +0.30
ff_hot    +0.63        +0.29
========= ============ =============

Every corner lies inside the windows (-1.0 to +2.0 ns at 20 mV, -0.5 to
+1.0 ns at 150 mV). At 20 mV the spread over the corners fell from 1.13 ns
(+0.63 to +1.76 ns in the sign-off run of 259763f) to 0.75 ns. The 20 mV
delay can be re-centred with m0_units and the M0 bus of the schematic.

The crossings of the corners in supply and temperature are given below in
ns, from the same command with `--at vdd=V --at temp=T` (2026-12-23). The
slow crossing at 1.6 V and 70 C now gives a figure at 150 mV. The resistor
and capacitor crossings (`signoff sim tests/cases/crossings.toml dtedge
--corner ss_lowrc,ff_highrc`) give +0.03 and -0.00 ns at ss_lowrc, where
the first drawn version gave no figure at 150 mV, and +1.87 and +0.49 ns
at ff_highrc, against +2.08 and +0.47 ns.

========= ====== ====== ============ =============
Process   VDD    Temp   20 mV        150 mV
========= ====== ====== ============ =============
ss        1.6    0      +1.03        +0.11
ss        1.6    70     +0.95        +0.11
ss        2.0    0      +1.46        +0.33
ss        2.0    70     +1.39        +0.30
ff        1.6    0      +0.22        -0.08
ff        1.6    70     +0.26        +0.08
ff        2.0    0      +0.62        +0.26
ff        2.0    70     +0.63        +0.29
========= ====== ====== ============ =============

At each process and temperature the 20 mV error grows by 0.37 to 0.44 ns
from 1.6 to 2.0 V. The same crossings with the ulb_dly of b75e36b (a
scratch configuration that builds it from its committed schematic and
script, 2026-12-23) gave +1.72, +0.99, +1.07 and +0.68 ns at ss (1.6 V
0 C, 1.6 V 70 C, 2.0 V 0 C, 2.0 V 70 C) and +0.84, +0.43, +0.77 and
+0.57 ns at ff, so the spread over all crossings is about the same as
before (+0.22 to +1.46 ns against +0.43 to +1.72 ns). Set against the
change of d0 with an ideal ib (section 2.6), both versions show that the
delay the bench asks for at 20 mV grows by less than 0.1 ns at ss and by
about 0.3 ns at ff from 1.6 to 2.0 V, far less than the 29 % by which the
sine law lengthens the LX rise. A delay proportional to VDD therefore now
gives a slope in supply, and the largest remaining spread is between ss
and ff at the same supply and temperature (about 0.8 ns), of which d0
itself holds 0.6 ns, mostly in F.

The 20 mV converter run (`signoff sim signoff/uluboost.toml conv20
--corner CORNER`, 2026-12-23) puts LX 0.54 V above Vout at ss_cold and
0.62 V at ss_hot after lock, with the dead time at +1.06 to +1.10 ns and
+1.46 to +1.47 ns, against at most 0.5 V (overshoot_20). The sign-off run
of 259763f gave 0.74 V at ss_cold and 0.31 to 0.44 V at the other corners,
so ss_hot now misses the row. With five M0 units (m0_units 5 and MC0[4:0]
in a scratch build, DRC and LVS clean) d0 at tt is 4.18 ns and d6
1.63 ns, and the 20 mV error is +0.01, +0.25, +0.46 and -0.11 ns at tt,
ss_cold, ss_hot and ff_hot. conv20 at ss_hot then locks with the dead
time at +0.53 to +0.55 ns and LX 0.24 V above Vout (the same commands on
that build, 2026-12-23).

Under mismatch (30 samples, the same command with `--samples 30`,
2026-12-23) the errors spread as the table below gives.

========= ====================== ======================
Corner    20 mV                  150 mV
========= ====================== ======================
tt        +0.31 to +1.40 (0.220) +0.07 to +0.28 (0.046)
ss_cold   +0.48 to +1.88 (0.286) -0.03 to +0.26 (0.080)
ff_hot    +0.20 to +1.18 (0.197) +0.22 to +0.40 (0.038)
========= ====================== ======================

The figures in parentheses are sigmas. Every sample lies inside the
windows, and at ss_cold sample 13 now gives a figure at 150 mV. The two
errors move together from sample to sample, so most of the spread is
likely to come from ibd of ulb_bias, which sets both. The sign-off run of
259763f gave +0.35 to +1.62 ns and -0.09 to +0.26 ns at tt, and at
ss_cold 11 of 29 samples above +2.0 ns at 20 mV.

2.8 Idle and disabled current
-----------------------------

The VDD current of ulb_dly alone is given below in nA, averaged from 6 us
to 10 us of a transient on the extracted block. In the idle case run is
high, one active window ends at 1.3 us, toff rises at 1.2 us and ib keeps
its 100 nA. In the disabled case run and en stay low, noff stays high and
ib carries no current. The figures come from a scratch bench outside the
project, `signoff sim build/scratch/dlyh2.toml idle --corner CORNER`,
2026-12-23. ss_hot is ss at 2.0 V and 70 C.

========= ========= ==========
Corner    Idle      Disabled
========= ========= ==========
tt        0.09      0.07
ss_cold   0.07      0.05
ss_hot    0.14      0.12
ff_hot    0.46      0.35
========= ========= ==========

The low-threshold MSX is off only while x is precharged, inside the MN
on-time, so it adds nothing to these figures. Inside the active window the
leg bias draws 8.9 uA at tt (2.8 uA through MB2 and 6.1 uA through MB6),
against 6.6 uA in the first drawn version. In eff100 at tt, with MB5 still
at W 4.2 um, the control power rose from 2.50 to 2.70 uW and the efficiency fell from 84.5 % to
83.7 % (`signoff sim signoff/uluboost.toml eff100 --corner tt`, against
the same command on the scratch build of b75e36b, 2026-12-23).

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
bias (run high and the damper off). A latch of two nor2_1 cells, set
while run is low and cleared by the first NON, keeps the damper on from
run low until the first switching cycle whatever cmp_valid holds, because
the hold cells of ulb_cmp power up in either state. LX then sits at VIN,
and the first active window starts at NON like every later one. Every input of ulb_seq is driven at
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
