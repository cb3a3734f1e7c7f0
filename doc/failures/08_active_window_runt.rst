=====================================
Runt on the active window at NON fall
=====================================

From the second cycle on, the damper enable pulsed high for 0.39 ns and the
active window of the timer and the delay bias dropped for 0.6 ns at every
NON falling edge (glitch scratch run at tt, 100 mV, schematic, 2026-12-22). cmp_valid
was still high from the previous decision when NON fell, and it is cleared
only by the clear pulse a few gates later, so the damper term
cmp_valid and not NON was briefly true.

Fix: ulb_seq holds NON for about 1.4 ns past its fall (three kit delay
cells) and the damper enable is a three-input NOR of NON, the held NON and
not cmp_valid. The same scratch run at tt, ss_cold and ff_hot shows no pulse
on either signal shorter than 100 ns.
