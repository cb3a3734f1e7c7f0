====================================================
Cycle model one to two codes low against transistors
====================================================

The first cut of the cycle model read the comparator's decision as high
only while the turn-off residue flowed in MP's body diode beyond ``tcmp``.
At tt it locked one code low at 40, 100 and 150 mV and two codes low at
20 mV against the transistor converter (model pairs 0/1, 6/7, 23/24 and
37/38 against 2/3, 7/8, 24/25 and 38/39), and at ss_cold, ss_hot and
ff_hot the 40 mV pair fell to codes 3 to 5 (``signoff sim
signoff/uluboost.toml model agree --corner tt`` and ``--corner
ss_cold,ss_hot,ff_hot``, 2026-12-23).

Cause: after the diode stops, LX does not drop at once. It rings down from
Vout + Vdiode with the inductor and Cx and stays above Vout for about
sqrt(L Cx) acos((Vout - Vin) / (Vout + Vdiode - Vin)), 3.5 to 4 ns, which is
longer than the 1.3 to 3.0 ns from MP gate-off to the strobe. Any forward
current at turn-off therefore reads high, and the loop settles where the
turn-off current crosses zero, not at the 0.5 to 0.8 mA that the diode time
alone needed.

Fix: the model keeps LX above Vout for the diode time plus the ring back to
Vout, and for a current too small to reach the diode, for the half ring
2 atan(I Z / (Vout - Vin)) / w. The pairs are now 1/2, 7/8, 24/25 and 38/39
at tt and within one code of the transistor pairs of benches/dtedge.codes
at the other corners, from the same block runs.
