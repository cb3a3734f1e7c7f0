=====================================================
Parameter deck stopping at its first step under KLU
=====================================================

The first cut of benches/params_cycle.inc, with an ammeter in the supply of
every block and the code inputs through 1 kohm and kit inverters, stopped
at its first time step with "timestep too small" on an ammeter current
under the configuration's ``method=gear klu`` (block runs of the model
parameters at tt, 2026-12-23).

Cause: not found. The same deck runs under ngspice's Sparse 1.3 solver.

Fix: the deck sets ``.option sparse``. The converter decks keep KLU. The
tn_off parameter is also measured from the start of the LX rise, a line
through its crossings of 0.1 and 0.5 Vout taken back to the LX level at MN
turn-off, because MN's channel current collapses before its gate reaches
VDD/2 and its drain current levels off at half the inductor current while
MN still holds its share of Cx, so a drain-current crossing is ill-defined.
