===========================================
Comparator decision without a strobe
===========================================

The controller searched towards code 55 at 100 mV. The output latches of
ulb_cmp were set while the strobe was low: the LX edge at MP turn-off
(2.3 V in 1 ns) pulled the precharged output node through the input
device's gate-drain capacitance far enough to trip the set gate.

Fix: both set gates of the output latches are qualified by the strobe, and
the op and on nodes carry equal loads, which also removed a 50 mV offset
seen in the first comparator scratch run (tt, schematic, 2026-12-22).
