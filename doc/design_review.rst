=======================
uluboost design review
=======================

1. Findings
===========

The plan was reviewed against the specification before design work, and
again by a second reading that worked cases through it without simulation.
Each finding below is listed with its failing case, its severity, the fix
that is now in the design and the test or run that covers it. A finding
whose covering run is not built yet is listed in signoff/pending.

The findings of the first review are given in the table below.

===== ================================================ ======== ============================================== ==============================================
Item  Failing case                                     Severity Fix or reason for none                         Covered by
===== ================================================ ======== ============================================== ==============================================
R1    At 20 mV LX rises along a quarter sine, so a     high     The decoder table follows tacc = sqrt(L Cx)    dead_time_20 (conv20, every corner),
      table built on Cx L / tauP aims 0.5 to 0.8 ns             atan(sqrt(L Cx) / tauP) with the locked        dead_time_20_mismatch (dtedge)
      long and reaches +2.7 ns with the allowances.             on-time.
R1b   The 20 mV code dithers across a decoder group    high     Codes 0 to 5 share the 20 mV setting, which    dead_time_20 at ss_cold, the code log of conv20
      edge at ss_cold, and M0 alone lands +2.2 to               is also the fixed maximum dead time.
      +3.4 ns late.
R2    At 20 mV the locked code stays in one group at   medium   The delay legs run from a current that is      dead_time_20 at ss_cold and ff_hot
      every corner, so the decoder cannot follow the            nearly flat in temperature (ulb_bias ibd, -3.5
      corner.                                                   % from 0 to 70 C) and the delay is C V / I
                                                                with the trip point a fraction of VDD (ibd
                                                                figure from a tt scratch sweep, bias and
                                                                timer document section 1.3).
R2b   A timer step that follows 1/ib is 3.0 ns at      high     The DAC current into a poly resistor sets the  izcs_20 and izcs_150 (every corner), timer
      ss_cold and 1.2 ns at ff_hot.                             threshold and the same bias charges a MIM      rows of the tmr bench
                                                                ramp.
R3    EN falling near a NON edge cuts NON into a runt  high     run and bias_en change at the CLK falling      modes_safe (modes bench, every corner)
      and stops the bias inside a cycle, so MP can              edge, bias_en stays high one cycle after run
      stay on through the sleep.                                falls, and the on-latch is reset by toff, by
                                                                run low and by NON high.
R4    An EN glitch or a reset in the wind-down starts  high     SEARCH waits for a synchronised ready flag,    modes_safe (EN pulse of 10 us, RST_N in the
      a search on a cold bias with an unbounded                 the timer's VDD-powered one-shot ends the      wind-down), tmr.oneshot_ns with the bias off
      on-time.                                                  on-time, and the latch resets with run low.
R5    MP leakage at ff_hot costs about 10 points of    high     MP and the last driver pull-ups are            eff100 (leak_mp_na, efficiency at ff_hot),
      efficiency.                                               pfet_01v8_hvt.                                 idis
R6    A missing decision reads as too long, so the     medium   The timer starts when the on-latch sets, the   RTL testbench (missing decisions), modes bench
      code can stick at 0.                                      comparator reports cmp_valid, and a cycle      (Vin stepped from 0 to 20 mV while enabled)
                                                                without a valid decision counts as too short.
R7    A mismatch bench at one fixed code can pass      medium   dtedge runs both codes of the tracking pair at dtedge, compared with the code logs of conv20
      while the converter fails.                                each Vin with the inductor at that Ipk.        and conv150 at tt
R8    LX reaches Vout + 0.65 V and -0.7 V across the   medium   No change: a cascode would double the switch   vdg and vds figures printed by conv20 and
      thin-oxide switches.                                      width and gate charge. The damper and the      conv150
                                                                comparator input are thick oxide.
R9    A model without control power cannot agree with  high     The model takes the VDD charge per cycle, the  model_agreement (agree bench, every corner)
      the transistors within 2 points.                          quiescent current and the leakage.
R10   Without a maximum step a converter run takes     medium   Each converter bench sets a 10 ns maximum      CPU time in each converter log
      over 300k points.                                         step and places time points every 0.5 ns in
                                                                the switching window only.
R11   Gate-drive overhead was counted at 35% instead   low      The budget carries 60% overhead.               control_power (eff100)
      of about 60%.
===== ================================================ ======== ============================================== ==============================================

2. Second reading
=================

The second reading found three more cases. Their status is given in the
table below.

===== ================================================ ======== ============================================== ==============================================
Item  Failing case                                     Severity Fix or reason for none                         Covered by
===== ================================================ ======== ============================================== ==============================================
S1    An early pFET charges LX to Vout within 0.2 ns,  high     The measurement takes the crossing from LX's   tests/test_deadtime.py (a pFET closing 1.9 ns
      so a crossing read after MP conducts reports              own rise before MP conducts and extrapolates   early must read -1.9 ns), dead_time rows
      about -0.2 ns for a -1.9 ns error.                        it when MP closes first.
S2    With EN rising just after a CLK fall, bias_en    high     EN starts the bias directly, the state         lock_20, lock_100, lock_150 with EN raised
      and the synchroniser push lock to 12.5 or 13.5            register is the second synchroniser stage,     50 ns after a CLK fall
      cycles, and the benches fixed no EN phase.                and every lock bench raises EN 50 ns after a
                                                                CLK fall.
S3    At 40 mV the code can settle in the shared       medium   The decoder is indexed by the upper four bits  RTL testbench (decoder index), adaptive_gain_40
      20 mV group, where adaptive and fixed dead time           of code + 3, saturated, so only codes 0 to 4   (model bench, every corner), code40_agreement
      are identical.                                            share the 20 mV setting (failure note 32).     (agree bench, tt)
===== ================================================ ======== ============================================== ==============================================

3. Review of the first delivery
===============================

The first delivery was run again on a second machine of the same kind and
read by reviewers, who found the cases below. Their status after the
second delivery is given in the table, and every row that is still unmet
is listed in signoff/pending with its best figure.

===== ================================================ ======== ============================================== ==============================================
Item  Failing case                                     Severity Fix or reason for none                         Covered by
===== ================================================ ======== ============================================== ==============================================
D1    A 16-cycle converter run took about 72,000       critical A sine on a capacitor forces fine steps only   points rows of eff100, conv20, conv150, modes
      time points, 12.5 ms each on the slower                   in the dead time and while pon is high, with   and dtedge; the reference comparison in the
      machine, and five runs hit their time-out.                no breakpoints, and a 200 ns maximum step      time-step document
                                                                elsewhere; chgtol 5e-14 C and KLU in the
                                                                converter: 17,000 to 21,000 points a run.
D2    LX passed Vout by about 1 V in every locked      high     The MN turn-off runs through a copy of the     overshoot_100, overshoot_150 and overshoot_20
      150 mV cycle, with MP closing late.                       pFET path's stages in ulb_nsw, so the fixed    at every corner, vds and vdg figures of the
                                                                part of the dead time tracks supply,           converter benches
                                                                temperature and process, and the 150 mV
                                                                setting sits early in its window.
D3    The dead-time bench read 0.36 ns away from       high     The bench holds the damper on until NON rises, dtedge against conv20 and conv150 within
      conv20 at ff_hot, and mismatch was run at tt              as the last decision does, loads LX with the   0.1 ns (dead-time bench note), mismatch at tt,
      only.                                                     comparator and damper and runs the codes each  ss_cold and ff_hot
                                                                corner's converter tracks. The bias mirrors
                                                                run in strong inversion, and the leg bias of
                                                                ulb_dly uses matched stacks, a four-unit
                                                                diode and a set gate that trips at a fixed
                                                                fraction of VDD: 20 mV sigma 0.10 to 0.12 ns.
D4    Lock was defined from the turn-off current, so   medium-  Lock is the first cycle that runs with LOCK    tests/test_converter.py (a -0.95 mA cycle with
      the current rows were circular.                  high     high; LOCK falling again fails the run.        LOCK high, LOCK dropping after lock), lock rows
D5    ready rose during the start-up kick of the       medium   ready waits for the core current and a lag     bias_ready_margin and bias_ready_hold, 30
      bias.                                                     comparison, then holds with hysteresis.        samples at every corner
D6    pctrl left out the VOUT-fed pFET drivers and     medium   pctrl adds the current from VOUT other than    control_power; controller_power (ctrl bench,
      the controller.                                           MP's drain current (pdrv_uw). The controller's every corner); model_efficiency with the
                                                                power comes from its synthesised netlist on    controller (model bench, every corner)
                                                                the kit's cells (ctrl bench), and the model
                                                                adds it.
D7    The code-0 on-time put the 20 mV lock at code    medium   The timer was reworked twice more (gate-oxide  timer rows at every process over supply and
      0 or 1 at ss_cold.                                        ramp, diffusion threshold, unit DAC cells),    temperature, and crossing; the code log of
                                                                and its bench steps finely over en, the bias   conv20
                                                                kick and the trip (time-step document).
D8    The dead time had not been shown to converge     medium   A 2 ns sine over the 20 mV ramp, a 400 ns      conv20, conv150 and dtedge against the
      in time step.                                             sine over the MN on-time and trtol 3 in the    reference runs (time-step document); the
                                                                dead-time bench: within 0.034 ns and 0.018 mA  20 mV efficiency moves 0.32 to 0.69 points
                                                                on the cells of the third delivery.            (pending)
D9    Floating bias nodes drew crowbar current in      critical The cause was dlygate4sd3_1 in ulb_seq, which  idle_current (eff100), idle_disabled and
      every idle period at ss, 2.0 V.                           leaks 1.6 uA at ss, 2.0 V, 70 C; replaced.     disabled_current (idis), every corner and over
                                                                Every bias node is also tied to a rail when    supply and temperature
                                                                its block is off.
D10   A model-script fault is not a circuit fault.     medium   The MN width loses a zero in ulb_nsw, whose    fault mn_width_dropped_zero on
                                                                block runs feed the model's on-resistance.     model_efficiency (every corner)
D11   The 40 mV lock code is not checked.              low      At tt the agree bench runs the transistor      code40_agreement (agree bench, tt)
                                                                converter at 40 mV and compares its locked
                                                                codes with the model's pair.
===== ================================================ ======== ============================================== ==============================================

4. Later findings
=================

===== ================================================ ======== ============================================== ==============================================
Item  Failing case                                     Severity Fix or reason for none                         Covered by
===== ================================================ ======== ============================================== ==============================================
L1    With EN high as VDD rises from 0 the bias can    medium   No circuit change; EN is held low until VDD    README, datasheet sections 1 and 3
      stay off. Below break-even VOUT loses charge.             reaches 1.6 V. Break-even stated.
===== ================================================ ======== ============================================== ==============================================
