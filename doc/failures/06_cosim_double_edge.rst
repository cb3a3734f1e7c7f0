=====================================
Controller stepping twice per cycle
=====================================

With Gear integration the search set two bits per cycle and tracking moved
the code by two steps. The clock at the controller pin was clean. ngspice
rejects and repeats time steps, and Icarus cannot step back, so a clock edge
could reach the Verilog twice within zero time.

Fix: the simulation wrapper rtl/ulb_ctrl_cosim.sv passes every input through
an inertial 1 ns delay, which swallows such a runt. The synthesisable
controller is unchanged.
