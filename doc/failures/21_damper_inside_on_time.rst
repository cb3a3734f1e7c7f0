=====================================================
Damper switched on inside the on-time at ff_hot
=====================================================

In eff100 at ff_hot the converter locks between codes 21 and 22, and in
some cycles at code 21 MP stays on until the 250 ns one-shot, so the
inductor current reaches -31 mA and the net power is negative. A run that
saved the inner nets (scratch copy of eff100 with the cells of commit
13688e9, ff_hot, 2026-12-22) shows the sequence in such a cycle: 51.3 ns
after MN turns off, just as the timer's comparator starts to trip, the
damper gate rises with no strobe and no rise of the MP gate. The damper
turns the active window off, the timer loses its enable before toff, and
only the one-shot ends the on-time. In the cycles at code 22 the strobe,
the decision and the damper follow MP turn-off as they should.

The same failure appeared with the first-cut timer, with the ulb_seq of the
previous commit and with the ulb_dly schematic in place of its layout, and
not with the first-delivery ulb_dly and decoder (eff100 at ff_hot, 78.7 %,
run of the bias block's rework). It did not appear once the decoder gave
four legs to codes 20 to 23 (index 5), which moved MP earlier at 100 mV and
2.0 V: eff100 at ff_hot then gave 80.0 % (``signoff run
signoff/uluboost.toml``, commit after the decoder change, 2026-12-23). The
cause was not found, so the failure may come back with another code or dead
time. The cause was found later in
doc/failures/23_search_decision_ff_hot.rst. The wrong search decision at
code 40 in conv150 at ff_hot was the same event.
