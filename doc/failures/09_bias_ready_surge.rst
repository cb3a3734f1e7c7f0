===========================================
Bias ready flag set by the start-up surge
===========================================

The ready flag of ulb_bias rose 13 ns after en in the bias testbench at tt,
while the kick held ibd at about 60 times its final value (``signoff sim
build/scratch/bias/bias.toml bias --corner tt`` on the first-cut schematic,
2026-12-22, ready_frac 59.5). The detector compared a PMOS copy of the core
current with a degenerated replica. During the surge the PMOS gate is far
below its final voltage, so the copy wins at once. The copy exceeded the
replica at the final current by a factor of only 1.12 to 1.18 at the three
corners, and by 1.04 in the worst of 30 mismatch samples at tt (scratch
margin bench, same date).

A second cut put a 5 us RC filter behind the same comparison, which
rejected the surge in every normal start. Under the planted kick fault the
core crept up from a mid-rail PMOS gate for about 20 us. The comparison
held true all that time, and ready rose at 2% of the final current and fell
again later (tt, ready_frac 0.021, ready_drops 1).

Fix: the copy is 0.8 times the core current, which gives a margin of 1.46
or more at the final current. The filter charges only while the comparison
holds and n1 keeps up with the PMOS gate, which a second comparison of one
core copy against twice the NMOS diode checks. Any failure discharges the
filter at once. Once ready is up, the replica gets one more resistor unit
for hysteresis and the second comparison is switched off.
