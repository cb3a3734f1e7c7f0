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
