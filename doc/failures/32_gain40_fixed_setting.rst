==============================================
No adaptive gain at 40 mV at ss_hot
==============================================

With the decoder index taken as the upper four code bits plus 2, codes 0
to 5 all selected M0 alone, the fixed maximum dead time. The cycle model
locked at 40 mV on codes 4 and 5 at ss_hot (3 and 4 before the comparator
fix of failure 31), so every cycle ran the fixed setting, and gain40_pt read 0 points at ss_hot against at least 1 (block
parameters of ``signoff sim signoff/uluboost.toml model --corner ss_hot``,
2026-12-23, model rerun with the fix of failure 31).

Cause: at ss_hot the timer step is 2.2 ns and Vout is 2.0 V, so the 40 mV
on-time is the shortest of the corners in codes, and the 20 mV setting
reached one code too far.

Fix: the lead of the decoder index is 3, so codes 0 to 4 keep the 20 mV
setting and code 5 takes the first leg. Only codes 1, 5, 9 and so on move
to the next index, and no locked code of conv20, eff100 or conv150 at any
corner changes its legs (20 mV locks on codes 1 to 3, 100 mV on 19 to 28,
150 mV on 32 to 44, where neighbouring indices share their legs). The model
then locks at 40 mV on codes 5 and 6 at ss_hot and gives 5.0 to 6.5 points
of gain at 40 mV at the four corners from the same parameters. The RTL testbench's own decoder follows the package.
