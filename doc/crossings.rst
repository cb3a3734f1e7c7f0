=========================================
Crossings of the short block benches
=========================================

1. Runs
=======

The short benches of the blocks (bias, tmr, dtedge and idis) were run once,
outside CI, at the combinations of process, supply, temperature and
resistor and capacitor corner that the four corners do not pair. The runs
are ``make crossings`` on commit 9288ee9 with the dead-time codes of the
nearest corner for the two resistor-capacitor crossings, nominal samples
only, 2026-12-23. Slow is ss with high R and C, fast is ff with low R and
C, ss_lowrc is ss at 1.6 V and 0 C with low R and C, and ff_highrc is ff at
2.0 V and 70 C with high R and C. Figures outside a row's limits are
marked with an asterisk.

2. Results
==========

The bias, the disabled current and the dead time are given below.

==================== ========= ========== ========== ============= =============
Crossing             settle_us ready_frac idd_na     dterr20_ns    dterr150_ns
==================== ========= ========== ========== ============= =============
slow 1.6 V 0 C       1.40      1.0017     0.56       +1.35         -0.09
slow 2.0 V 0 C       1.36      1.0003     1.74       +0.87         +0.19
slow 1.6 V 70 C      1.69      1.0007     1.15       no figure *   no figure *
slow 2.0 V 70 C      1.64      1.0003     2.66       +0.38         +0.05
fast 1.6 V 0 C       1.14      1.0010     1.23       +0.41         -0.04
fast 1.6 V 70 C      1.39      1.0012     16.1       +0.16         -0.04
ss_lowrc             1.14      1.0032     0.6 to 2.7 no figure *   no figure *
ff_highrc            1.69      1.0002     1.2 to 32  +0.80         +0.45
==================== ========= ========== ========== ============= =============

The dead-time bench gives no figure at slow 1.6 V 70 C and at ss_lowrc,
because at 150 mV with the codes of ss_cold (44, 45, six legs) MP conducts
before LX has risen through 0.3 Vout. The 150 mV setting is then well
before the window.

The timer is given below.

==================== ============== ============ ============ ============ ============ ============
Crossing             offset_ns      step01_ns    step12_ns    step3132_ns  step_ns      max_ns
==================== ============== ============ ============ ============ ============ ============
slow, four           3.63 to 5.30 * 1.79 to 2.07 2.11 to 2.37 2.11 to 2.34 2.03 to 2.24 131.7 to 146
fast 1.6 V 0 C       3.66           1.96         2.19         1.97         2.08         134.6
fast 1.6 V 70 C      4.35           2.30         2.38         2.24         2.19         142.5
ss_lowrc 1.6 V 0 C   4.27           1.48 *       1.70         1.81         1.73         113.2 *
ss_lowrc 2.0 V 70 C  2.65 *         1.51 *       1.84         1.78         1.82         117.3 *
ff_highrc 1.6 V 0 C  4.64           2.34         2.64 *       2.40         2.50 *       162.1
ff_highrc 1.6 V 70 C 6.12 *         2.82 *       2.80 *       2.72 *       2.65 *       173.1
==================== ============== ============ ============ ============ ============ ============

3. Findings
===========

The bias and the disabled current hold at every crossing. The timer step
follows the resistor and capacitor corner: with low R and C it is 1.7 to
1.8 ns and the 0 to 1 step falls below 1.6 ns, and with high R and C it is
2.4 to 2.7 ns. The diffusion threshold resistor and the gate-oxide ramp
capacitor do not cancel across the kit's resistor and capacitor corners,
although they cancel across the paired corners. The 150 mV dead time is too
early at slow 1.6 V 70 C and ss_lowrc. None of these is mended yet, and
they are listed in signoff/pending.
