=======================================
Controller co-simulation running ahead
=======================================

The modes bench of the full sign-off at commit 154f3f9 logged "time
reversal (0.000261002781->0.0002610017285) in Icarus Shim VPI" at ss_cold,
and the same at ff_hot, so signoff voided both runs. The transient itself
reached 400 us. The error follows the CLK rising edge at 261 us, where the
controller enters SEARCH after the EN glitch and eight of its outputs
change.

A rejected time step does not reach Icarus. A scratch deck with the
controller and a ringing LC tank took 10,279 time points, of which 7,265
were accepted, and logged no time error (``ngspice -b`` in
build/scratch/modes_dbg/tiny, 2026-12-23). The one step that Icarus can see
and ngspice can still take back is a step that d_cosim cuts itself. When
Icarus changes an output more than the d_cosim delay (1 ns by default)
before the end of the step, d_cosim sets a breakpoint a third of the delay
after that output, and ngspice repeats the step up to it. Icarus has by
then run up to the output. If ngspice cuts the repeated step again, for its
truncation error, the next accepted time lies behind Icarus, which cannot
step back.

The accepted points around the edge show exactly this. The runs used
benches/modes.sp with a wrapper that prints every input and output of
Icarus, and the cells and step settings of the sign-off run (``signoff sim
build/scratch/modesci.toml modesdbgci --corner ss_cold``, and
build/scratch/modes.toml with the same cells at ff_hot, 2026-12-23). They
reproduced the error to the last digit. The table below lists the times.

================================================  =============  =============
Event                                             ss_cold (us)   ff_hot (us)
================================================  =============  =============
Accepted point before the edge                    261.0000000    261.0000000
Accepted point after one step over the CLK edge   261.0016814    261.0011979
CLK edge passed to Icarus (bridge, 100 ps)        261.001781     261.001297
Outputs changed in Icarus (input delay, 1 ns)     261.002781     261.002297
Next accepted point                               261.0017285    261.0012168
================================================  =============  =============

Every other CLK edge of the ss_cold run reached Icarus 0.79 to 0.98 ns after
the source edge began, and no repeated step was cut again.

Fix: the d_cosim delay in spice/ulb_ctrl.spice is 250 ns, longer than the
largest time step of any deck that includes the controller (200 ns in the
converter and modes benches). No output can then lie more than the delay
before the end of its step, d_cosim never cuts a step, and every output
reaches the analog side exactly 250 ns after Icarus produced it. Code and
sw are then settled 750 ns before NON falls, and run, bias_en and the
reset land in the idle part of the cycle in every bench. With the new delay
the same deck ran without a time error and with 0 violations at ss_cold
and ff_hot (22,492 and 20,966 points, ``modesdbgcifix``, same configuration
and date).

The modes bench itself, on the tree of the same date with the charge
tolerance of benches/stepwindow.inc, gave the figures below (``signoff sim
build/scratch/modes.toml modes --corner`` with each corner). None of the
runs logged an error.

=========  ===========  ===========
Corner     Violations   Time points
=========  ===========  ===========
tt         0            13,913
ss_cold    0            14,171
ss_hot     0            14,129
ff_hot     0            13,838
=========  ===========  ===========

The converter runs were compared with the 1 ns and the 250 ns delay on
the cells of the sign-off run, with the charge tolerance in both
(``signoff sim build/scratch/modesci.toml`` and build/scratch/modes.toml,
2026-12-23). The code of every cycle and the lock cycle were the same. The
table below gives the largest change of a cycle's figure, and the
efficiency with the 1 ns delay and then with the 250 ns delay.

=========  =======  ===============  ===============  ================
Bench      Corner   Turn-off (mA)    Dead time (ns)   Efficiency (%)
=========  =======  ===============  ===============  ================
conv150    tt       0.027            0.011            89.831, 89.834
eff100     tt       0.088 (search)   0.005            84.559, 84.557
conv20     ss_cold  0.040            0.037            -108.00, -107.96
=========  =======  ===============  ===============  ================

In the locked cycles of eff100 the turn-off current moved by at most
0.014 mA. The disabled current at ff_hot (idis) read 31.915 and 31.916 nA.

A shorter delay would keep some repeated steps, and a deck has no control
over how ngspice repeats them. The long delay has one limit of its own. Of
two outputs that Icarus produces at different times inside one time step,
only the later one reaches the analog side. Because of the 1 ns input delay
of the wrapper, this needs two input edges that change outputs (CLK, EN or
RST_N) between 1.0 and 1.1 ns apart, which no bench has.

The charge tolerance of 5e-14 C, set in benches/stepwindow.inc after the
sign-off run, changed the step pattern so that the error did not occur at
ss_cold and ff_hot with the 1 ns delay either (``signoff sim
build/scratch/modes.toml modesdbg``, 14,001 and 15,278 points). It did not
remove the mechanism.
