==============================================
Dead-time bench with a different leg history
==============================================

The dead-time bench of the first delivery held the comparator's
cmp_valid low, so the damper never ran and ulb_seq kept the active window
high from run rising onwards. The leg bias of ulb_dly was then on for 20 us
before the measured MN turn-off, while in the converter it starts at the
NON rising edge, 1 us before. The converter and the bench disagreed by
0.36 ns at ff_hot at 20 mV. A scratch run at tt with the bias and the leg
bias on for 89 us before the edge moved the 20 mV gate-on by 1.0 ns
against 9 us (first-delivery ulb_dly, 2026-12-22), so the 20 mV delay of
M0 alone depended on how long its bias had been on.

Fix: the bench holds cmp_valid high from 10 us until the NON falling edge,
as the last decision does in the converter, so the damper keeps the active
window low until NON rises. It also loads LX with ulb_cmp and ulb_damp, as
the converter does. ulb_dly ties its leg bias to the rails outside the
active window, so every window starts from the same state.
