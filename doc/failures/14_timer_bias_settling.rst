======================================
Timer bias too slow after the rail tie
======================================

Once the gate node of the timer's current units (bp2) was tied to VDD while
en is low, the units had to settle again at every active window. About 100
unit gates (near 0.5 pF) slewed from VDD on the 100 to 200 nA of the unit
diode, so 1 us after en the threshold at code 31 was 4 mV instead of about
290 mV and each unit carried 0.5 nA instead of 10 nA (scratch transient of
the rework at tt, schematic, 2026-12-22). The first cut rode through this
only because its bp2 floated near its bias value between windows.

Fix: for about 140 ns after en rises, a kick sink mirrored from nx pulls
bp2 at roughly ten times the diode current, and the DAC switches close only
when the kick ends, so the threshold node does not overshoot. The kick
length comes from an RC on en, and the inverter on that slow node uses long
devices to avoid crowbar current. With the bias warm and the final sizes,
bp2 was within 0.1 mV and the threshold within 1.0% of their values 2.5 us
after en when 1 us had passed (scratch transient at tt, code 31). The rest
of the threshold error is the junction capacitance of the diffusion
resistor, which gives a time constant of about 190 ns. benches/tmr.sp now enables the bias 10 us before
the timer, because ulb_bias itself still creeps for several microseconds
after its own start and the converter never starts a cycle on a cold bias.
