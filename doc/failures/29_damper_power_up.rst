===========================================
Damper state after power-up with EN low
===========================================

The disabled current at ff, 2.0 V, 37 C read 8.4 nA in one run and
14.8 nA in another with the same cells, because the hold cells of ulb_cmp
power up in either state and nothing clears them before the first switching
cycle. With cmp_valid low the damper was off while the converter was
disabled, with it high the damper held LX at VIN.

A first fix held the comparator's clear while run was low. The damper then
released LX at every disable, and LX rang with the inductor at about
25 MHz for microseconds: conv150 at tt took 3,500 more time points before
EN, and modes 39,598 points against 15,400.

Fix: ulb_seq keeps the damper on whenever run is low (an o21ai_1 in place of
the nand2_1 that qualifies cmp_valid with the MP gate). The disabled current
is 8.4 nA at ff, 2.0 V, 37 C (idis, ``signoff sim signoff/uluboost.toml
idis --corner ff_hot``, 2026-12-23). Releasing the damper when run rises
cost time points of its own (doc/failures/30_bias_start_cost.rst), so the
damper is now held from run low until the first NON.
