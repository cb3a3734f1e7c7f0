=========================================
Crossings of the short block benches
=========================================

1. Runs
=======

The short benches of the blocks (bias, tmr, dtedge and idis) were run once,
outside CI, at the combinations of process, supply, temperature and
resistor and capacitor corner that the four corners do not pair. The runs
are ``make crossings`` on commit 1980233 with the dead-time codes of the
nearest corner for the two resistor-capacitor crossings, nominal samples
only, 2026-12-23. Slow is ss with high R and C, fast is ff with low R and
C, ss_lowrc is ss at 1.6 V and 0 C with low R and C, and ff_highrc is ff at
2.0 V and 70 C with high R and C. Figures outside a row's limits are
marked with an asterisk. The first run of these crossings, on commit
9288ee9, is kept in the history of this file.

2. Results
==========

The bias, the disabled current and the dead time are given below.

==================== ========= ========== ========== ============= =============
Crossing             settle_us ready_frac idd_na     dterr20_ns    dterr150_ns
==================== ========= ========== ========== ============= =============
slow 1.6 V 0 C       10.66     0.951      0.57       +0.76         -0.02
slow 2.0 V 0 C       6.71      0.962      1.76       +0.75         -0.25
slow 1.6 V 70 C      11.11     0.941      1.18       +0.79         +0.04
slow 2.0 V 70 C      5.51      0.973      2.70       +0.87         -0.14
fast 1.6 V 0 C       8.06      0.941      0.94       +0.04         -0.11
fast 1.6 V 70 C      8.45      0.929      16.2       +0.21         +0.15
ss_lowrc             9.68      0.909      0.6 to 2.7 +0.17         +0.31
ff_highrc            2.34      1.003      0.9 to 32  +1.17         -0.10
==================== ========= ========== ========== ============= =============

The timer is given below.

==================== ============== ============ ============ ============ ============ ============
Crossing             offset_ns      step01_ns    step12_ns    step3132_ns  step_ns      max_ns
==================== ============== ============ ============ ============ ============ ============
slow, four           4.01 to 5.67 * 1.69 to 2.12 2.12 to 2.38 2.06 to 2.23 2.02 to 2.22 131.5 to 145.2
fast 1.6 V 0 C       3.77           1.97         2.17         2.03         2.10         136.2
fast 1.6 V 70 C      4.46           2.36         2.37         2.16         2.19         142.5
ss_lowrc, four       2.79 * to 4.41 1.43 * to    1.74 to 1.97 1.69 to 1.84 1.66 to 1.85 107.7 * to
                                    1.59 *                                             120.3 *
ff_highrc, four      3.85 to 6.35 * 2.43 * to    2.61 * to    2.43 * to    2.42 * to    156.4 to 172.3
                                    2.86 *       2.84 *       2.61 *       2.63 *
==================== ============== ============ ============ ============ ============ ============

The one-shot reads 194 to 213 ns at ss_lowrc and up to 325.3 ns at
ff_highrc, 1.6 V, 70 C, against at most 300 ns.

3. Findings
===========

The bias and the disabled current hold at every crossing. The dead-time
bench now gives a figure at every crossing, and every figure lies inside
its window: the 150 mV setting spans -0.25 to +0.31 ns and the 20 mV
setting +0.04 to +1.17 ns. The timer step still follows the resistor and
capacitor corner: with low R and C it is 1.7 to 1.8 ns and the 0 to 1 step
falls below 1.6 ns, and with high R and C it is 2.4 to 2.6 ns. The
diffusion threshold resistor and the gate-oxide ramp capacitor do not
cancel across the kit's resistor and capacitor corners, although they
cancel across the paired corners. The timer at the RC crossings is not
mended, and it is listed in signoff/pending.
