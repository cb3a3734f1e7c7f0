===================================
uluboost cycle model (ulb_model)
===================================

1. Model
========

``model/ulb_model.sv`` is a real-number SystemVerilog model of one switching
cycle. It runs under Icarus Verilog and takes its parameters from an include
file, ``ulb_params.svh``, which the model bench writes at each corner from
block simulations of the converter's own cells. The decoder of the dead-time
legs is the one of the controller package ``ulb_pkg``, so the model and the
RTL cannot disagree on it.

One cycle is computed in five phases. Time zero of the dead time is the end
of MN's channel current, ``tn_off`` after its gate falls through VDD/2.

1. nFET ramp. MN is on for the NON width plus ``tn_off``, with Vin across
   L, R_L and MN. The current rises as
   I(t) = Vin / (R_L + Ron_n) (1 - exp(-t / tau)), tau = L / (R_L + Ron_n).
2. LX charging. The inductor charges the switch node Cx from 0 V along a
   quarter sine, v(t) = Vin (1 - cos wt) + Ipk Z sin wt with
   Z = sqrt(L / Cx) and w = 1 / sqrt(L Cx). tacc is the time at which v
   reaches Vout, and the current left then follows from the energy,
   Iacc^2 = Ipk^2 + (Vin^2 - (Vout - Vin)^2) / Z^2.
3. Dead time. MP's gate closes ``tdead(legs) - tn_off`` after time zero.
   A late gate leaves the body diode to carry the current at Vout + Vdiode
   for the excess, and the diode takes Vdiode times that charge. An early
   gate charges the rest of Cx from Vout, which costs
   Cx (Vout - v)^2 / 2.
4. pFET ramp-down. MP conducts for the coded on-time,
   ton = ton_0 + code (ton_63 - ton_0) / 63, with Vin - Vout across L, R_L
   and MP. The current at MP gate-off is the turn-off current.
5. Turn-off residue. A forward current rings LX up, finishes in the body
   diode for L I / (Vout + Vdiode - Vin), and LX then rings back down to
   Vout in sqrt(L Cx) acos((Vout - Vin) / (Vout + Vdiode - Vin)). A current
   too small to reach the diode keeps LX above Vout for the half ring
   2 atan(I Z / (Vout - Vin)) / w. The comparator reads high when LX is
   still above Vout at ``tcmp``, the time from MP gate-off to its strobe.
   A reverse current rings LX down into the damper, and the comparator
   reads low.

The input energy is Vin times the charge through the inductor, as the
converter testbench measures it, and the output energy is Vout times the
charge into the storage node, less MP's leakage over the cycle. The control
energy is Vout times the VDD charge and the pFET driver charge of the code,
interpolated between the block runs, plus the idle current over the cycle and
the controller's power. The efficiency is the output energy less the control
energy, over the input energy.

The locked state follows the tracking rule of the controller. A high
decision steps the code up and a low one down, so the loop settles between
the lowest code that reads low and the code below it. Efficiency, dead-time
error and turn-off current are taken over that pair.

2. Parameters
=============

The parameters below come from block simulations at the corner
(``python/uluboost/params.py`` and, for the controller, ``ctrl.py``). The
blocks are the converter's schematics, with ulb_dly from its extracted
layout.

============== ====== ===================================================================
Parameter      Unit   Block simulation
============== ====== ===================================================================
cx             F      LX from 0 V to Vout with MN, MP and the damper off, comparator and
                      the 1 pF pad on LX, charge over Vout
ron_n          ohm    MN on, about 5 mA
ron_p          ohm    MP on through its drivers, about 5 mA
vdiode         V      MP body diode, about 3 mA
tn_off         s      MN gate through VDD/2 to the start of the LX rise, a line through the
                      LX crossings of 0.1 and 0.5 Vout taken back to its level at MN turn-off
tdead_0..7     s      MN gate-off to MP gate-on with 0 to 7 legs, in a locked cycle
ton_0, ton_63  s      MP on-time at codes 0 and 63
tcmp           s      MP gate-off to the comparator strobe
qvdd_N         C      VDD charge a cycle above the idle current at codes 2, 8, 24 and 38
qvout_N        C      charge from VOUT into the pFET drivers and MP's gate, same codes
iq             A      VDD current between switching windows
ileak_p        A      MP off, LX at 100 mV
ileak_n        A      MN off, LX at 100 mV
pctrl          W      the synthesised controller on the kit's cells over a search
============== ====== ===================================================================

The logic bench reads the typical set in ``model/tt/ulb_params.svh``, which
``make model-params`` writes from the model bench at tt and which is
committed.

3. Benches
==========

The model bench (``model``) runs the block simulations, writes the include
file, and sweeps Vin from 20 to 150 mV in 5 mV steps with the decoder's dead
time and with the fixed maximum dead time (M0 alone, the 20 mV setting for
every code). Its figures are listed below.

===================== =======================================================================
Figure                Meaning
===================== =======================================================================
gain40_pt             efficiency with the decoder minus efficiency with the fixed maximum
                      dead time at 40 mV, both with the controller's power
eff100_pct            efficiency at 100 mV with the controller's power
eff100_noctrl_pct     the same without the controller, as the transistor converter runs it
deadlossN_err_pct     the model's body-diode loss of the fixed maximum dead time over an
                      accurate one, against Vdiode I terr fs, relative, at N = 20, 40 and
                      100 mV
deadtotalN_err_pct    the same with the whole loss difference in place of the diode loss
code40_low            the lower code of the 40 mV pair
===================== =======================================================================

The dead-time loss is compared at the codes of the adaptive lock for both
settings, because at 20 mV one code step moves the turn-off residue by more
than the dead time does. The diode figure is the one held by the own rows.
The total figure also carries the change of the turn-off residue that the
lower current left for MP brings at the same code, which at 20 mV is of the
size of the dead-time loss itself. The reference is an accurate dead time that ends as
LX reaches Vout, so that terr = tfix - tacc as in the reference paper on
dead-time losses (Section III, equation 6). The difference between the fixed
and the adaptive setting is not used, because at 20 mV the adaptive setting
is the fixed one and the difference is zero on both sides.

The agreement bench (``agree``) repeats the block simulations and the model
with the controller's power left out, runs the transistor converter at
100 mV through the same netlist, and prints ``delta_pt``, the model's
efficiency minus the transistors'. At tt it also runs the transistor
converter at 40 mV and prints ``code40_diff``, the largest distance between
its locked codes and the model's pair.

The logic bench (``logic``) runs the RTL controller around the model at the
typical parameters, at 20, 40, 100 and 150 mV, and counts failed checks.
