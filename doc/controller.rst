=====================================
uluboost controller (ulb_ctrl)
=====================================

1. Function
===========

``ulb_ctrl`` sets the 6-bit on-time code of the pFET timer and the dead-time
switch word of the delay stage. After every wake it runs a binary search of
the code, most significant bit first, and then tracks the code by one step per
switching cycle. Each decision is the comparator's reading of LX against VOUT
after MP opens. A high reading means the on-time was too short.

The design is synthesisable SystemVerilog with one clock (``clk``, 50 kHz)
and an asynchronous active-low reset. The decoder table is held in package
``ulb_pkg`` so that the real-number model can share it.

2. Ports
========

The ports of ``ulb_ctrl`` are listed below.

============  =========  ==============================================
Port          Direction  Description
============  =========  ==============================================
clk           in         Switching clock, NON rises with it
rst_n         in         Asynchronous reset, active low
en            in         Enable, asynchronous
ready         in         Bias ready, asynchronous
cmp_hi        in         Decision, high when the on-time was too short
cmp_valid     in         Comparator produced a decision in this cycle
code[5:0]     out        On-time code, 2 ns per step
sw[6:0]       out        Dead-time legs switched on (thermometer)
run           out        Switching enabled, changes at the falling edge
bias_en       out        Bias enable
lock          out        High in TRACK
============  =========  ==============================================

3. Operation
============

3.1 States
----------

The controller has three states, described in the following table.

======  =====================================  =====================================
State   Entered                                Action per consumed decision
======  =====================================  =====================================
IDLE    Reset, or synchronised en low          None, code is held
SEARCH  Synchronised en and ready both high    Decide the trial bit, set the next one
TRACK   After bit 0 is decided                 Code + 1 or code - 1, saturating
======  =====================================  =====================================

On entry to SEARCH the code is set to 32 (binary 100000). A low decision
(``cmp_valid`` high, ``cmp_hi`` low) clears the trial bit, and any other
cycle keeps it. A cycle without a valid decision therefore counts as too
short, in SEARCH and in TRACK alike, so the code cannot stay stuck at 0 when
the comparator is silent. In TRACK a low decision steps the code down and any
other cycle steps it up, with saturation at 0 and 63. The code is never
cleared except by reset.

3.2 Timing
----------

``en`` and ``ready`` each pass one synchroniser flop. The state register is
the second stage, so SEARCH is entered on the second rising edge after the
input rises. The decision sampled at a rising edge belongs to the cycle that
began at the previous edge. It is consumed only if ``run`` was high at that
previous edge, so the first edge after entry into SEARCH consumes nothing.

``run`` follows the state at the falling edge of ``clk``, so NON is never cut
into a runt. ``bias_en`` rises directly with ``en`` and is high whenever
``run`` is high. It falls only at a falling edge, exactly one cycle after
``run`` has fallen. An ``en`` pulse shorter than half a cycle that spans no
falling edge is the one exception, as ``bias_en`` then simply follows
``en``. ``run`` is part of the OR because a short ``en`` pulse caught by the
first synchroniser stage can start a search after ``en`` has fallen again.

The latencies from a rising ``en`` (with ``ready`` already high) are given
below, counted in rising edges of ``clk``.

==================================  ======
Event                               Edge
==================================  ======
en seen by the first flop           1
SEARCH entered, code = 32           2
First consumed decision             4
Bit 0 decided, lock asserted        9
==================================  ======

3.3 Dead-time decoder
---------------------

``sw`` is registered on the same edge as ``code``. The decoder index is the
upper four bits of the new code plus 3, saturated at 63, so codes 0 to 4 all
select the 20 mV setting. The table below is set from the codes that each
corner's converter tracks at 20, 100 and 150 mV on the extracted ulb_dly.
The lead of 3 rather than 2 gives code 5 its first leg, because the cycle
model locks at 40 mV on codes 5 and 6 at ss_hot, where a lead of 2 left the
40 mV dead time at the fixed maximum and the adaptive gain at zero.
It is defined in function ``sw_decode`` of ``ulb_pkg``.

==========  ====  ===========
Index       Legs  sw[6:0]
==========  ====  ===========
0, 1        0     0000000
2           1     0000001
3           2     0000011
4           3     0000111
5 to 7      4     0001111
8 to 13     6     0111111
14, 15      7     1111111
==========  ====  ===========

Index 0 is also the fixed maximum dead time.

3.4 Reset
---------

Reset forces IDLE, code 0, the switch word of code 0, ``run`` low and every
synchroniser and hold flop low. No output is unknown after reset, and
``bias_en`` then equals ``en``.

4. Co-simulation view
=====================

``rtl/ulb_ctrl_cosim.sv`` wraps the controller for the ngspice ``d_cosim``
model with Icarus Verilog. It has one input vector and one output vector, and
drives the complement of every output because each output reaches the analog
netlist through a kit inverter (``sky130_fd_sc_hd__inv_2``). The first bridge
bit maps to the most significant bit of each vector. Every input passes an
inertial 1 ns delay in the wrapper, because ngspice can reject a time step
after an edge has reached Icarus, which cannot step back, and the edge would
otherwise arrive twice.

The bit order of the two vectors is given below.

=============  ====================================================
Vector         Bits, most significant first
=============  ====================================================
din[5:0]       clk, rst_n, en, ready, cmp_hi, cmp_valid
dout_n[15:0]   code[5:0], sw[6:0], run, bias_en, lock (inverted)
=============  ====================================================

``spice/ulb_ctrl.spice`` holds the subcircuit, with ports in the order of the
port table in section 2 followed by VDD and VSS. The input bridges switch at
0.4 and 0.6 of ``vdd``, and every bridge edge is 100 ps. The d_cosim
output delay is 250 ns, longer than the largest time step of any deck that
includes the controller, so every output reaches the analog netlist 250 ns
after the Verilog event and d_cosim never cuts a time step back
(doc/failures/22_modes_cosim_abort.rst). Of two outputs produced at
different times inside one time step, only the later one is passed on. That
needs two output-changing edges of CLK, EN or RST_N between 1.0 and 1.1 ns
apart, which no bench has. The model reads
``$ROOT/build/ctrl/ulb_ctrl.vvp``, which ``make ctrl`` builds. The sign-off
tool replaces ``$ROOT`` in files that a deck includes, but plain ngspice does
not, and the file must be edited or copied with the path filled in to run it
by hand.

Note that one Icarus simulation cannot be restarted. A deck that instantiates
the controller must run exactly one analysis, so a deck with a ``.control``
block must not also carry a dot analysis line.

5. Verification
===============

The checks that were run on the controller are listed below.

==============================  =============================================
Check                           Result
==============================  =============================================
tests/rtl/tb_ulb_ctrl.sv        274 passed, 0 failed (Icarus, -g2012)
tests/cases/ctrl_cosim.sp       final_code = 43, lock = 1 at tt, as expected
yosys synth, read_slang         194 cells, 23 flip-flops, no latch
yosys synth, read_verilog -sv   202 cells, 23 flip-flops, no latch
==============================  =============================================

The testbench compares every clock edge against its own reference model and
checks the search result for targets 0, 1, 3, 27, 43, 63 and an always-high
comparator. With the comparator high while the code is below the target, the
search ends one step below the target and tracking then alternates between
the two codes.
