* ============================================================================
* stepwindow.inc  time-step control over each switching window
* ============================================================================

* ngspice's truncation-error control does not see the edges that the timer
* and the delay element time themselves, so it steps over them. A sine on a
* capacitor holds the step near 0.35 ns while it is alive: over the dead
* time after each NON fall, and while the on-latch output pon is high, in
* cycles where run is high after wfrom. It sets no breakpoints, because
* ngspice restarts its step at every breakpoint and a grid of them cost
* about five points a nanosecond. The bench defines wfrom and the functions
* wrun() and wpon() that read its run and pon nets.
.param wbegin=1.998u wdead=24n wperiod=10n
.func wphase() {time - 20u*floor(time/20u) - wbegin}
.func wdeadtime() {(wphase() > 0) * (wphase() < wdead) * pow(sin(3.14159265*wphase()/wdead), 2)}
bwindow stepwindow 0 v = (time > wfrom) * (wrun() > 0.5*v(vdd))
+ * (wdeadtime() + wpon()/v(vdd)) * sin(6.28318531*time/wperiod)
cwindow stepwindow 0 1p

* At 20 mV only M0 discharges x, and the on-latch sets from the slow rise
* of the NOR output, which the 10 ns sine let ngspice cross in steps of up
* to 1 ns. A 2 ns sine holds the step under about 0.3 ns over the first
* 14 ns of the window until pon rises. The leg bias of ulb_dly is still
* settling when NON falls, so a 400 ns sine holds the step under about
* 40 ns over the MN on-time before the window.
bfine stepfine 0 v = (time > wfrom) * (wrun() > 0.5*v(vdd))
+ * (wphase() > 0) * (wphase() < 14n) * (1 - wpon()/v(vdd)) * sin(6.28318531*wphase()/2n)
cfine stepfine 0 1p
bslow stepslow 0 v = (time > wfrom) * (wrun() > 0.5*v(vdd))
+ * (wphase() > -1u) * (wphase() < 0) * sin(6.28318531*wphase()/400n)
cslow stepslow 0 1p
