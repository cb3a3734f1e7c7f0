==============================================
Delay cells of ulb_seq leak in the ss models
==============================================

A block-by-block split of the disabled current (scratch deck with one
ammeter per block, ``signoff sim build/scratch/bias/bias.toml split
--corner ss_hot``, 2026-12-22) gave 18.7 uA for the whole IP, of which
18.66 uA flowed into ulb_seq. The timer drew 0.95 nA. Every one of the
twelve dlygate4sd3_1 cells drew 1.55 uA with its input at either rail.
The cell contains a pfet_01v8_hvt of W 0.42 um and L 0.5 um, and that one
geometry leaks 1.6 uA when off in the ss models at 2.0 V and 70 C (0.8 uA
at 1.8 V, 58 nA at ss_cold), against 4 pA at tt. Other widths and lengths
of the same device leak under 0.02 nA at ss_hot. The same leak also makes
the cell faster at the ss corners than at tt, so the strobe came 1.46 ns
after the MP gate rose at ss_cold and 1.02 ns at ss_hot, against 1.66 ns
at tt (scratch strobe testbench of ulb_seq, same date).

Fix: ulb_seq uses clkdlybuf4s50_1, which has no device of that size. Its
delay at tt is 0.38 ns rising and 0.31 ns falling, against 0.38 ns for
the old cell, and the strobe comes 1.67 ns after the MP gate at tt and
2.82 ns at ss_cold. The whole IP then draws 15.5 nA disabled at ss_hot
(same split), and the idle current of the converter at ss_cold fell from
887 nA to 193 nA (conv20 at ss_cold with the committed and the new
ulb_seq and ulb_bias, run before a fourth cell was added to the NON hold).
