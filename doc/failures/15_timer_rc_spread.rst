=====================================
Timer step following the R C corner
=====================================

The first cut set its step by a res_high_po threshold resistor and a MIM
ramp capacitor. Both move up at the high R and C corner and down at the low
one, so the step spread by +27% and -21%. Scratch operating-point and
transient runs (``signoff sim`` on build/scratch/tmr/tmr.toml, benches
rtest and ctest, 2026-12-22) gave the values below, with 100 um long
resistors and a 10 um by 10 um capacitor.

The values of each device type at the four corners are listed below.

================================= ====== ======= ====== ====== ===========
Device                            tt     ss_cold ss_hot ff_hot ff at 0 C
================================= ====== ======= ====== ====== ===========
res_high_po_0p35 (kohm)           100.5  109.2   113.3  90.7   87.5
res_generic_nd, W 0.42 (kohm)     27.46  26.35   29.09  29.27  26.51
cap_mim_m3_1 (fF)                 206.0  234.1   234.1  180.0
nfet_01v8 gate in inversion (fF)  308.6  309.0   306.6  307.8
================================= ====== ======= ====== ====== ===========

A wider poly resistor is no better: res_high_po_1p41 moved by +11.5% and
-12.0% from tt to ss_cold and ff_hot.

Fix: the ramp capacitor is the gate oxide of an nfet_01v8 held in
inversion (gate at VDD, source and drain on the ramp), and the threshold
resistor is n+ diffusion (res_generic_nd). Neither has a process spread of
note, so the step follows only the diffusion temperature coefficient of
about +0.14%/K. ngspice ignores the tref of the diffusion model and takes
its temperature coefficient from tnom, which shifts the reference by 3 C.
