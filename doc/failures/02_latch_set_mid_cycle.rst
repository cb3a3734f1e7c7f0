==================================
On-latch set when run rises
==================================

In the dead-time bench MP turned on as soon as run rose, 25 us before any
nFET pulse. The delay stage discharges its node whenever MN is off, so a
reset that lifts in the middle of a cycle finds the set input already true.

Fix: ulb_dly holds a second latch that blocks the set until a NON pulse has
armed it. toff and run low set the block, NON clears it.
