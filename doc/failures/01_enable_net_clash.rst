====================================
Enable port shorted to an inner net
====================================

The first converter run never left IDLE. The EN pin sat at 0.21 V because the
timing glue's window output was named ``en`` inside ``uluboost``, and SPICE
node names ignore case, so the kit inverter driving EN fought a NOR gate.

Fix: the window output is named ``act`` in spice/uluboost.spice.
