=====================================================
uluboost input boost converter, SKY130, datasheet
=====================================================

1. Description
==============

uluboost is the input boost converter of an implantable biosensor's
power-management unit on SKY130. It runs from 20 to 150 mV from a harvester
and boosts into a 1.6 to 2.0 V storage node through an external 10 uH
inductor, in discontinuous conduction at 50 kHz. MN grounds the switch node
LX for the 1.0 us NON pulse, MP then passes the inductor current to the
storage node for an on-time set by a 6-bit code in 2 ns steps, and a strobed
comparator reads LX against Vout after MP opens. The controller
binary-searches the code at every wake and then tracks it by one step a
cycle, so that MP opens at zero current. The code also drives a nonlinear
decoder of seven delay legs, so the dead time from MN turn-off to MP turn-on
follows the time that LX needs to reach Vout (adaptive dead time). The
storage node gains charge only above the break-even input of section 5;
below it the converter still switches and locks, but the control and driver
power that it draws from VOUT exceeds the power it delivers.

Every analog block is a transistor-level xschem schematic, ulb_dly is drawn
in Magic and simulated from its extraction, and the controller is
synthesisable SystemVerilog that goes through the stock sky130hd OpenROAD
flow. A real-number SystemVerilog model of one switching cycle takes its
parameters from block simulations at each corner.

Every figure below comes from the sign-off CI run of commit fbfea1a
(``.ci/run`` in a fresh clone with an empty HOME, eight cores, 2026-12-23,
CI exit 0), unless another run is named. Figures marked schematic come from
the schematics with ulb_dly as its extracted layout, figures marked model
from the cycle model.

2. Pins
=======

The pins of the subcircuit ``uluboost`` are listed below.

=============== ========= ====================================================
Pin             Direction Function
=============== ========= ====================================================
VOUT            inout     storage node, MP source and n-well
VDD             supply    control and driver supply, tied to VOUT outside the IP
VSS             ground    control ground
PGND            ground    MN source
LX              inout     switch node, to the external inductor
VIN             input     inductor input node, for the ring damper
CLK             input     50 kHz clock
NON             input     1.0 us nFET on-time pulse, rising with CLK
EN              input     enable; low stops switching and the bias and keeps the code;
                          hold low until VDD is at least 1.6 V (section 3)
RST_N           input     asynchronous reset of the controller, active low
LOCK            output    the controller is tracking
CODE5 to CODE0  output    on-time code, for test
=============== ========= ====================================================

3. Operating range
==================

The conditions under which the rows of section 4 hold are given below. The
corners pair them as tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, high R and
C), ss_hot (ss, 2.0 V, 70 C, high R and C) and ff_hot (ff, 2.0 V, 70 C, low
R and C).

========================= ===================================================
Quantity                  Range
========================= ===================================================
Input Vin                 20 to 150 mV, harvester of 100 ohm behind 10 uF;
                          charge is gained only above the break-even input
                          of section 5
Storage node Vout = VDD   1.6 to 2.0 V
Temperature               0 to 70 C
Inductor                  10 uH, 0.3 ohm (Q of 10 at 50 kHz)
Clock and NON             50 kHz, NON 1.0 us rising with CLK
Switch node load          1 pF of pad and bond wire on LX
========================= ===================================================

EN must be held low until VDD is at least 1.6 V. With EN high while VDD
rises from 0, the bias can stay off, and the converter then starts only
after EN is taken low and high again. The bias and converter benches of
the project raise EN with the supply already up, and none of them ramps
VDD.

4. Results
==========

The table below is signoff's spec/table.md of the run named in section 1,
row for row. Rows marked schematic were simulated with ulb_dly from its
extracted layout and every other block from its schematic. The unmet rows
are listed in signoff/pending with their attempts.

.. csv-table::
   :header: "Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"
   :widths: 40, 12, 9, 6, 14, 9, 9, 16

   "Net power into the storage node at Vin 100 mV, typical", "at least 0", "21.929", "uW", "tt", "21.929", "21.929", "met on the schematic"
   "Net power into the storage node at Vin 100 mV", "at least 0", "20.586", "uW", "ff_hot", "20.586", "22.818", "met on the schematic"
   "Efficiency at Vin 100 mV", "at least 70", "78.895", "%", "ff_hot", "78.895", "85.706", "met on the schematic"
   "Efficiency at Vin 100 mV, stretch", "at least 80", "78.895", "%", "ff_hot", "78.895", "85.706", "missed on the schematic (stretch)"
   "Control and driver power from Vout at Vin 100 mV", "at most 5", "2.9598", "uW", "tt", "2.9598", "2.9598", "met on the schematic"
   "Inductor current at pFET turn-off, Vin 20 mV", "at least -0.8, at most 0.8", "-0.60575", "mA", "ff_hot", "-0.60575", "0.22361", "met on the schematic"
   "Inductor current at pFET turn-off, Vin 150 mV", "at least -0.8, at most 0.8", "-0.57591", "mA", "ff_hot", "-0.57591", "0.38115", "met on the schematic"
   "Dead-time error (pFET gate-on minus LX crossing Vout), Vin 20 mV", "at least -1, at most 2", "0.9337", "ns", "ss_hot", "0.26649", "0.9337", "met on the schematic"
   "Dead-time error (pFET gate-on minus LX crossing Vout), Vin 150 mV", "at least -0.5, at most 1", "-0.24326", "ns", "tt", "-0.24326", "-0.020954", "met on the schematic"
   "Dead-time error at Vin 20 mV under mismatch, delay-element bench", "at least -1, at most 2", "0.18055", "ns", "tt sample 10", "0.18055", "0.53967", "met on the schematic"
   "Dead-time error at Vin 150 mV under mismatch, delay-element bench", "at least -0.5, at most 1", "-0.34437", "ns", "tt sample 11", "-0.34437", "-0.12108", "met on the schematic"
   "Switching cycles from enable to lock, bias cold, Vin 20 mV", "at most 12", "10", "cycles", "ss_cold", "9", "10", "met on the schematic"
   "Switching cycles from enable to lock, bias cold, Vin 100 mV", "at most 12", "10", "cycles", "ss_cold", "9", "10", "met on the schematic"
   "Switching cycles from enable to lock, bias cold, Vin 150 mV", "at most 12", "10", "cycles", "ss_cold", "9", "10", "met on the schematic"
   "Bias current within 5% of final, from enable with every node at 0 V", "at most 20", "10.663", "us", "ss_cold", "3.8298", "10.663", "met on the schematic"
   "Current from Vout while disabled, 37 C, stretch", "at most 100", "8.3953", "nA", "ff_hot temp=37", "0.6419", "8.3953", "met on the schematic (stretch)"
   "Efficiency gain over fixed maximum dead time at Vin 40 mV, model", "at least 1", "5.0436", "points", "ff_hot", "5.0436", "6.5191", "met on the schematic"
   "Model minus transistor efficiency at Vin 100 mV", "at least -2, at most 2", "-0.33407", "points", "tt", "-0.33407", "-0.26173", "met on the schematic"
   "Self-checking bench of the controller around the model: failed checks", "at most 0", "0", "", "tt", "0", "0", "met"
   "Icarus reset test: output bits unknown after reset", "at most 0", "0", "", "tt", "0", "0", "met"
   "Detailed-route violations of the controller, stock sky130hd flow", "at most 0", "0", "", "tt", "0", "0", "met"
   "Worst setup slack at the slow corner, 5% derate", "at least 0", "996.33", "ns", "tt", "996.33", "996.33", "met"
   "Worst setup slack at the fast corner, 5% derate", "at least 0", "998.67", "ns", "tt", "998.67", "998.67", "met"
   "Worst hold slack at the slow corner, 5% derate", "at least 0", "0.8486", "ns", "tt", "0.8486", "0.8486", "met"
   "Worst hold slack at the fast corner, 5% derate", "at least 0", "0.2465", "ns", "tt", "0.2465", "0.2465", "met"
   "Time points of the 16-cycle converter run at 100 mV", "at most 32000", "18524", "", "ss_hot", "17648", "18524", "met on the schematic"
   "Time points of the 16-cycle converter run at 20 mV", "at most 32000", "17536", "", "ss_hot", "16602", "17536", "met on the schematic"
   "Time points of the 16-cycle converter run at 150 mV", "at most 32000", "19988", "", "ss_hot", "19220", "19988", "met on the schematic"
   "Time points of the 20-cycle modes run", "at most 40000", "15992", "", "ss_hot", "14817", "15992", "met on the schematic"
   "Time points of one MN turn-off in the dead-time bench", "at most 1500", "1022", "", "ss_hot", "917", "1022", "met on the schematic"
   "Bias current at the rise of ready over its final value, from enable with every node at 0 V", "at least 0.8, at most 1.2", "0.9412", "", "tt sample 13", "0.9412", "0.95553", "met on the schematic"
   "Falls of ready after its first rise, from enable with every node at 0 V", "at most 0", "0", "", "tt sample 1", "0", "0", "met on the schematic"
   "Current from Vout while disabled, Vout 1.6 and 2.0 V, 0 and 70 C", "at most 1000", "32.09", "nA", "ff_hot temp=70 vdd=2.0", "0.57427", "32.09", "met on the schematic"
   "Current from VDD over the idle part of the locked cycles, Vin 100 mV", "at most 500", "272.74", "nA", "ff_hot", "191.03", "272.74", "met on the schematic"
   "Dead-time error at Vin 20 mV under mismatch, delay-element bench, outer corners", "at least -1, at most 2", "0.96042", "ns", "ss_cold sample 22", "0.043453", "0.96042", "met on the schematic"
   "Dead-time error at Vin 150 mV under mismatch, delay-element bench, outer corners", "at least -0.5, at most 1", "-0.15441", "ns", "ff_hot sample 18", "-0.15441", "0.082213", "met on the schematic"
   "LX above Vout over the locked cycles, Vin 100 mV", "at most 0.5", "0.3089", "V", "ss_cold", "0.134", "0.3089", "met on the schematic"
   "LX above Vout over the locked cycles, Vin 20 mV", "at most 0.5", "0.43416", "V", "ss_hot", "0.13764", "0.43416", "met on the schematic"
   "LX above Vout over the locked cycles, Vin 150 mV", "at most 0.5", "0.27529", "V", "ss_cold", "0.13726", "0.27529", "met on the schematic"
   "MP on while run is low or over 300 ns, a runt NON at the MN gate, or MN and MP on together", "at most 0", "0", "", "tt", "0", "0", "met on the schematic"
   "Timer on-time spread over five converter cycles, act from ulb_seq and pon from the on-latch", "at most 1", "0.15", "ns", "ss_cold", "0.1", "0.15", "met on the schematic"
   "Timer supply with en low and the bias running, after a cycle", "at most 10", "0.66425", "nA", "ff_hot temp=70 vdd=2.0", "0.21399", "0.66425", "met on the schematic"
   "Timer on-time at code 0", "at least 3, at most 5", "5.67", "ns", "ss_cold temp=0 vdd=1.6", "2.78", "5.67", "missed on the schematic"
   "Timer step, average from code 0 to 63", "at least 1.6, at most 2.4", "2.2227", "ns", "ss_cold temp=70 vdd=1.6", "1.986", "2.2227", "met on the schematic"
   "Timer step from code 0 to 1", "at least 1.6, at most 2.4", "2.37", "ns", "ff_hot temp=70 vdd=2.0", "1.69", "2.37", "met on the schematic"
   "Timer step from code 1 to 2", "at least 1.6, at most 2.4", "2.4", "ns", "tt temp=70 vdd=1.6", "2.12", "2.4", "met on the schematic"
   "Timer step from code 31 to 32, the largest carry", "at least 1.6, at most 2.4", "2.23", "ns", "ss_cold temp=70 vdd=1.6", "1.97", "2.23", "met on the schematic"
   "Timer on-time at code 63, 126 ns plus the least offset", "at least 129", "127.9", "ns", "ff_hot temp=0 vdd=2.0", "127.9", "145.2", "missed on the schematic"
   "Timer one-shot with the bias off", "at most 300", "298.78", "ns", "ss_cold temp=70 vdd=1.6", "206.49", "298.78", "met on the schematic"
   "Controller power from VDD over a search, synthesised netlist", "at most 1", "0.077222", "uW", "ff_hot", "0.034187", "0.077222", "met"
   "Efficiency at Vin 100 mV with the controller's power, model", "at least 70", "78.332", "%", "ff_hot", "78.332", "85.262", "met on the schematic"
   "Body-diode loss of the fixed maximum dead time against Vdiode I terr fs, Vin 20 mV, model", "at least -10, at most 10", "-9.1297", "%", "ss_hot", "-9.1297", "-3.6749", "met on the schematic"
   "Body-diode loss of the fixed maximum dead time against Vdiode I terr fs, Vin 40 mV, model", "at least -10, at most 10", "-9.8381", "%", "ss_hot", "-9.8381", "-6.5576", "met on the schematic"
   "Body-diode loss of the fixed maximum dead time against Vdiode I terr fs, Vin 100 mV, model", "at least -10, at most 10", "-4.9582", "%", "ss_hot", "-4.9582", "-3.4968", "met on the schematic"
   "Transistor 40 mV lock codes against the model's pair, largest distance", "at most 1", "0", "", "tt", "0", "0", "met on the schematic"

The converter runs take the controller as its RTL in Icarus through
d_cosim, which draws no power, because its synthesised netlist in every
time point would roughly triple the cost of a run. The controller's power
is given in section 9, and the control power row above leaves it out.

5. Efficiency against input
===========================

The figure below gives the model's efficiency with the controller's power
from 20 to 150 mV at each corner, with the decoder's dead time (solid) and
with the fixed maximum dead time of M0 alone (dashed). The dots are the
transistor converter at tt (conv20, the agree bench's 40 mV run, eff100 and
conv150), which leave the controller out. At 20 mV the transistors give
-188 %, drawn at the foot of the axis.

.. image:: efficiency_vs_vin.png

The model's efficiency at the four points is listed below (model bench of
the run).

============ ========== ========== =========== =========== ===============
Corner       20 mV (%)  40 mV (%)  100 mV (%)  150 mV (%)  gain at 40 mV
============ ========== ========== =========== =========== ===============
tt           -197.8     22.1       82.9        89.0        5.39 points
ss_cold      -129.6     39.0       85.3        89.6        6.10 points
ss_hot       -251.5     8.5        80.9        88.1        6.52 points
ff_hot       -293.2     -2.7       78.3        86.4        5.04 points
============ ========== ========== =========== =========== ===============

Control energy sets the lowest useful input. The model's net power into
the storage node turns positive at 34.9 mV at tt, 31.5 mV at ss_cold,
38.7 mV at ss_hot and 40.7 mV at ff_hot (model, interpolated in its 5 mV
sweep). These break-even inputs are the model's. They have not been placed
by transistor runs.

6. Dead time and turn-off current against input
===============================================

The figure below gives the model's dead-time error (pFET gate-on minus LX
crossing Vout) and turn-off current at each corner, taken as the larger of
the locked code pair, with the transistor worst cycles of conv20 and
conv150 as dots and the specification's windows shaded.

.. image:: deadtime_vs_vin.png

Between 25 and 35 mV the locked codes still select M0 alone, so the model's
dead-time error climbs to +1.5 to +1.9 ns at tt, ss_cold and ff_hot and to
+2.5 ns at 35 mV at ss_hot, beyond the +2.0 ns that the specification sets
at 20 mV. The specification bounds the dead time at 20 and 150 mV only, and
those rows are met on transistors. The cost of the late gate at 35 mV is
body-diode conduction, which the efficiency curve above includes.

7. Typical cycle and layout
===========================

The figure below is locked cycle 14 of eff100 at tt (Vin 100 mV) of the
run, drawn by tools/plot_cycle.py from its raw file.

.. image:: cycle100_tt.png

ulb_dly is drawn by layout/ulb_dly.tcl. Its layout is shown below.

.. image:: ulb_dly_layout.png

8. Area
=======

The area of each block is given below. ulb_dly is signoff's area figure of
its drawn cell and the controller is the standard-cell area from the
OpenROAD flow (69.7 um square die at 35 % utilisation). The other blocks are
not drawn yet. Their figures are device area from tools/block_area.py on
the netlists of commit fbfea1a, 2026-12-23 (channel and diffusion of every FET, MIM and poly resistor area, the
Liberty area of kit cells), with no wiring, spacing, wells or guard rings,
and are marked estimated. The drawn ulb_dly is 8.5 times its own device
area of 1,360 um2, because it is made of small devices with matching
dummies and hand routing. The large switch arrays will come much closer to
their device area.

=========== ============ ===========================================
Block       Area (um2)   Source
=========== ============ ===========================================
ulb_nsw     1,240        estimated, device area
ulb_psw     728          estimated, device area
ulb_dly     11,577       drawn (signoff area figure)
ulb_tmr     1,564        estimated, device area
ulb_cmp     98           estimated, device area
ulb_bias    5,906        estimated, device area
ulb_damp    8            estimated, device area
ulb_seq     189          estimated, kit cell area
ulb_ctrl    1,574        OpenROAD flow, cell area
Total       22,884       drawn, flow and estimated parts
=========== ============ ===========================================

9. Control power
================

The control power at 100 mV is split below into the drivers, the analog
blocks and the controller. The pFET drivers (the last two stages in ulb_psw
and the MP gate, fed from VOUT) and the VDD total are eff100's figures
(pdrv_uw and pvdd_uw). The MN driver is the charge of ulb_nsw a cycle in
the model bench's block runs at code 24, and the analog blocks are the rest
of the VDD total. The controller is the ctrl bench, its synthesised netlist
on the kit's cells over a search.

========= =========== =========== ============ ============ ========== ===================
Corner    MN driver   pFET        Analog       Controller   Total      Efficiency with
          (uW)        drivers     blocks (uW)  (uW)         (uW)       the controller (%)
                      (uW)
========= =========== =========== ============ ============ ========== ===================
tt        0.621       0.497       1.842        0.046        3.006      83.29
ss_cold   0.470       0.234       1.373        0.034        2.112      85.58
ss_hot    0.774       0.547       2.041        0.060        3.422      81.15
ff_hot    0.797       0.532       2.498        0.077        3.904      78.60
========= =========== =========== ============ ============ ========== ===================

The control power row of section 4 (2.96 uW at tt) leaves the controller
out, and with it the total is 3.01 uW against the limit of 5 uW. The last
column subtracts the controller's power from eff100's net power.

The OpenSTA power of the routed controller with the logic bench's activity
is 0.243 uW with the typical Liberty (25 C, 1.8 V), 1.19 uW with the slow
one (100 C, 1.6 V) and 0.280 uW with the fast one (-40 C, 1.95 V) (flow
bench of the run). These libraries sit at other voltages and temperatures
than the corners, and the slow one's figure is mostly leakage at 100 C.

10. Terminal voltages of the switches
=====================================

The kit's device documentation gives the SPICE-valid domain of the 1.8 V
FETs as magnitudes of VDS, VGS and VBS up to 1.95 V, and Vout of 2.0 V is itself
50 mV beyond it. The largest drain-source and drain-gate voltages of MN and
MP over the whole run (search cycles included) are given below, from the
converter benches of the run.

============ ====== ========== ========== ========== ==========
Bench        Corner MN Vds (V) MN Vdg (V) MP Vds (V) MP Vdg (V)
============ ====== ========== ========== ========== ==========
conv20       tt     1.97       1.97       2.40       2.39
conv20       ss_hot 2.44       2.43       2.62       2.62
conv20       ff_hot 2.14       2.14       2.58       2.56
eff100       tt     2.51       2.51       2.32       2.32
eff100       ss_hot 2.63       2.63       2.55       2.55
eff100       ff_hot 2.64       2.64       2.50       2.50
conv150      tt     2.50       2.50       2.33       2.33
conv150      ss_hot 2.17       2.17       2.56       2.56
conv150      ff_hot 2.24       2.24       2.52       2.52
============ ====== ========== ========== ========== ==========

Every figure exceeds 1.95 V, by up to 0.69 V. Over the locked cycles LX
stays within 0.43 V of Vout (the overshoot rows of section 4). The largest
excursions come from the search cycles, whose first trials run the 150 mV
on-time at low input and end with several milliamperes flowing backwards.
The damper and the comparator input, which face LX alone, are thick-oxide
devices.

11. Dead-time loss
==================

The reference paper on dead-time losses (Section III, equation 6) gives the
loss of a fixed dead time as Vdiode times the current times the excess dead
time times the switching frequency. The model reproduces it as follows. At
the codes of the adaptive lock, it runs the fixed maximum dead time and an
accurate one that ends as LX reaches Vout, and compares its body-diode loss
over the excess (diode) and its whole loss difference (total) with the
formula, using its own Vdiode, current at the crossing and excess. The
figures of the model bench of the run are listed below.

========= ====== =========== =========== ========== ============ ============
Corner    Vin    Excess (ns) Formula     Diode      Diode error  Total error
          (mV)               (nW)        (nW)       (%)          (%)
========= ====== =========== =========== ========== ============ ============
tt        20     0.57        34.7        33.2       -4.2         +8.4
tt        40     1.99        267.3       249.8      -6.6         -1.7
tt        100    2.79        961.2       927.6      -3.5         +0.2
ss_cold   20     0.97        64.5        60.2       -6.6         -17.4
ss_cold   40     2.27        328.5       305.4      -7.0         -5.8
ss_cold   100    3.02        1112.9      1073.3     -3.6         -6.7
ss_hot    20     1.10        60.7        55.1       -9.1         -13.7
ss_hot    40     2.76        350.9       316.4      -9.8         -3.6
ss_hot    100    3.68        1208.8      1148.9     -5.0         +6.8
ff_hot    20     0.45        25.8        24.8       -3.7         +21.0
ff_hot    40     1.97        258.9       240.7      -7.1         +0.1
ff_hot    100    2.82        955.2       918.6      -3.8         -8.2
========= ====== =========== =========== ========== ============ ============

The diode loss falls 3 to 10 % short of the formula, because the current
falls at (Vout + Vdiode - Vin) / L while the diode conducts, and the
formula holds it at its value at the crossing. The own rows dead_loss_20,
dead_loss_40 and dead_loss_100 hold the diode error within 10 %. The whole
loss difference also carries the turn-off residue, which the lower current
left for MP changes at the same code. At 20 mV that term is of the size of
the dead-time loss itself, so the total error reaches +21 % at ff_hot.

12. Model agreement
===================

The agree bench repeats the model's block simulations at each corner and
runs the transistor converter at 100 mV through the same netlist. Both
leave the controller's power out. Its figures are listed below.

========= ================= ====================== ===================
Corner    Model (%)         Transistors (%)        Model minus
                                                   transistors (points)
========= ================= ====================== ===================
tt        83.13             83.46                  -0.33
ss_cold   85.39             85.71                  -0.31
ss_hot    81.11             81.38                  -0.27
ff_hot    78.63             78.89                  -0.26
========= ================= ====================== ===================

At tt the transistor converter at 40 mV locks between codes 7 and 8, which
is the model's pair (code40_diff 0), at 24.4 % efficiency without the
controller. The model's locked pairs at 20 and 150 mV at tt are 1/2 and
38/39, against 2/3 and 38/39 on transistors.

13. Model parameters
====================

The model's parameters at each corner come from the block simulations of
the model bench of the run. They are listed below.

============== ======= ======= ======= =======
Parameter      tt      ss_cold ss_hot  ff_hot
============== ======= ======= ======= =======
cx (pF)        2.818   2.951   2.903   2.686  
ron_n (ohm)    0.374   0.418   0.411   0.418  
ron_p (ohm)    2.88    3.65    2.77    4.72   
vdiode (V)     0.716   0.767   0.684   0.705  
tn_off (ns)    0.083   0.061   0.095   0.099  
tdead_0 (ns)   3.39    3.57    4.38    3.48   
tdead_1 (ns)   1.59    1.68    2.06    1.69   
tdead_2 (ns)   0.98    1.03    1.25    1.09   
tdead_3 (ns)   0.67    0.70    0.88    0.81   
tdead_4 (ns)   0.48    0.50    0.63    0.62   
tdead_5 (ns)   0.36    0.41    0.47    0.51   
tdead_6 (ns)   0.27    0.35    0.36    0.43   
tdead_7 (ns)   0.21    0.31    0.28    0.37   
ton_0 (ns)     4.64    7.16    4.91    4.12   
ton_63 (ns)    136.8   137.9   144.2   140.3  
tcmp (ns)      1.78    3.01    1.71    1.31   
qvdd_2 (pC)    21.5    18.0    23.0    25.8   
qvdd_8 (pC)    21.9    18.3    23.4    26.4   
qvdd_24 (pC)   22.9    19.1    24.5    27.7   
qvdd_38 (pC)   23.7    19.7    25.4    29.0   
qvout_2 (pC)   2.84    2.24    3.37    3.35   
qvout_8 (pC)   2.83    2.23    3.35    3.32   
qvout_24 (pC)  3.38    2.76    3.82    4.04   
qvout_38 (pC)  3.44    2.80    3.90    4.09   
iq (nA)        220.1   195.3   191.7   271.9  
ileak_p (nA)   0.144   0.023   0.468   2.891  
ileak_n (nA)   0.172   0.011   1.625   3.675  
pctrl (nW)     46.0    34.2    59.6    77.2   
============== ======= ======= ======= =======
