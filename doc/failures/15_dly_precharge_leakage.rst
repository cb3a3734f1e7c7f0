=======================================
Precharge leakage in every idle period
=======================================

When MPRE was widened to 4 um to hold x during the start of the legs, the
VDD current of ulb_dly with en low rose to 85 nA at ff_hot (0.54 nA at tt),
against 32 nA with the 1 um MPRE of the first delivery. In every idle
period x is held at VSS by MTX and the legs, so the whole off-state current
of MPRE flows from VDD (scratch idle bench on the extracted block,
`signoff sim build/scratch/dly.toml idle --corner ff_hot`, 2026-12-22).

Fix: MPRE is a pfet_01v8_hvt. The idle current is now 0.59 nA at ff_hot and
0.09 nA at tt, and the delays moved by at most 0.07 ns.
