==============================================
Timer steps read from a coarse time step
==============================================

The timer bench read the step from code 1 to 2 as 2.44 ns at tt, 2.0 V,
70 C, against at most 2.4 ns, and two earlier attempts on the circuit did
not bring it down. A probe of the same deck split each on-time into the
ramp, the comparator and the logic. With a 1 ns maximum step everywhere
the step was 2.37 ns, the code-0 on-time 0.16 ns longer and the code-63
on-time 1.2 ns shorter.

Cause: the bench stepped the 1 us from en to pon at up to 200 ns, while
th settles over it with a time constant of about 190 ns and the bias kick
ends on a slow RC edge. th then arrived up to 1 mV off at pon. The 3 ns
sine over pon also left about 0.05 ns on the logic edges after the trip.

Fix: sines on capacitors over en, over the kick and near the trip
(doc/time_step.rst, section 4). The step from code 1 to 2 is 2.36 ns at
most over the sweep, and the bench takes up to 6,400 points a run.
