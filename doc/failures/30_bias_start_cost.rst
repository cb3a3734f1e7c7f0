===========================================
Time points blamed on the bias start-up
===========================================

After the strong-inversion rework of ulb_bias the dead-time bench took
3,114 time points an edge at tt against at most 1,500, and modes at tt
took 21,573 points against 15,379 with the first-cut bias (``signoff sim
signoff/uluboost.toml dtedge --corner tt --samples 0`` and ``signoff sim
signoff/uluboost.toml modes --corner tt``, 2026-12-23). The extra points
fall in the microseconds after run rises, which is also when the reworked
bias is still creeping up, so the bias was suspected.

Cause: the cost is not in ulb_bias. ulb_seq keeps the damper on while run
is low (failure 29). When run rises while cmp_valid is low, the damper
releases LX before the first switching cycle, and LX rings with the
inductor at about 30 MHz. The ring starts at about 4 mV peak to peak and
decays by a factor of about 2.7 a microsecond, and ngspice follows it in
steps of 1.4 ns to 2 ns for about 6 us, until it is below 5 uV.

- In the dead-time bench, cmp_valid is held low until 10 us, so the damper
  is released at 1 us in every edge, whatever the bias.
- In modes, cmp_valid comes from a hold cell of ulb_cmp that powers up in
  either state. With the reworked bias netlist it powered up low, and the
  damper was released at 51 us, 10 us before the first cycle. With the
  first-cut netlist it powered up high and the damper stayed on.

Probe copies of the decks were run with ``ngspice -b`` at tt on
2026-12-23 (the first edge of the dead-time bench, Vin 20 mV, code 2,
and modes cut at 62 us). The time points of each variant are given below.

================================================== ===========
Variant                                            Time points
================================================== ===========
Dead-time edge as run                              3,114
Same, first-cut ulb_bias                           3,082
Same, bias on dummy loads, ideal ibd and ibt       3,107
Same, no bias, ideal ibd and ibt                   2,995
Same, damper input tied to VSS                     1,227
Same, damper input tied to VDD                     1,119
Same, cmp_valid high from the start until NON      925
Modes to 62 us as run                              7,028
Same, first-cut ulb_bias                           1,055
Same, valid hold cell set high at power-up         1,073
================================================== ===========

With the damper input tied to VSS the first edge took 1,171 points at
ss_cold and 1,219 at ff_hot. ulb_bias alone, with the dead-time bench's
options and the delay element's diode as load, takes 224 points over
21 us, against 165 for the first cut.

Fix: ulb_bias is unchanged. ulb_seq now holds the damper from run low until
the first NON of the window, through a latch of two nor2_1 cells that run
low sets and non_g clears, so the damper never lets go of LX before the
first switching cycle, whatever cmp_valid holds. The active window then also
starts at the first NON, as in every later cycle. The dead-time bench takes
855 to 1,025 points an edge at the four corners and modes at tt 15,607
points with 0 violations (``signoff sim signoff/uluboost.toml dtedge
--corner CORNER --samples 0`` and ``signoff sim signoff/uluboost.toml modes
--corner tt``, 2026-12-23).
