=====================================
Self-timed edges stepped over
=====================================

With a 10 ns or 20 ns maximum step, ngspice placed one step across the
whole chain from toff to the comparator decision. The MP turn-off time
moved by up to 20 ns between integration methods, and with trapezoidal
integration latches flipped by themselves (MP was switched on at a NON
rising edge in the dead-time bench). The truncation-error control does not
see an edge that a circuit times itself.

Fix: every bench integrates with Gear (``method=gear`` in the sign-off
configuration), and the converter and dead-time benches include
benches/stepgrid.inc, a PWL source whose corners force a time point every
0.5 ns from 1.0 us to 1.16 us after each clock edge. A 0.5 ns grid matched
a 0.2 ns grid within 0.2 ns on the MP edges of one dead-time run (150 mV,
tt, schematic, 2026-12-22).
