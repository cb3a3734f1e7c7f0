===================================
Delay of ulb_dly did not follow VDD
===================================

The drawn ulb_dly of b75e36b was fitted to d(n) = F + K / (1 + n) over 0
to 7 legs with an ideal 100 nA into ib. From 1.6 to 2.0 V, K grew by
-5 % to +20 % where a delay proportional to VDD grows by 25 %, and from 0
to 70 C it fell by 8.5 % to 16.5 % (`signoff sim -j 2
build/scratch/dlyp.toml dly --corner C --at vdd=1.6,2.0 --at temp=0,70
--samples 0` on the unedited extraction, for C in tt, ss_cold and ff_hot,
2026-12-23). The 20 mV dead-time error therefore ran from +0.63 to
+1.76 ns over the four corners, the largest at ss_cold (sign-off run of
259763f).

Cause: the set gate was a sky130_fd_sc_hd__nor2_1. Its two pfet_01v8_hvt
pull-ups in series only switched once x was about a threshold below VDD,
so the swing of x at the moment of the trip stayed near 1.2 to 1.3 V at
both supplies (x at the trip 0.50 V at 1.6 V and 0.77 V at 2.0 V, tt). The
high threshold also falls with temperature and rises at ss, which gave the
temperature slope and the ss_cold outlier. A first attempt with an own
inverter of a standard pfet_01v8 in front of the NOR still tripped at
0.15 to 0.2 VDD at 1.6 V, because both devices are near threshold at the
trip. The mirror chain, with MB1 of L 8 against MB2 of L 4, also gave
4 % more leg current at 2.0 V than at 1.6 V and 5 % more at 70 C than at
0 C at ss (`signoff sim build/scratch/dlyh2.toml dcm`, DC of the chain
alone).

Fix: the set gate is a NOR of own devices with a pfet_01v8_lvt pull-up on
x (W 2, L 0.5) in series with a pfet_01v8_hvt on r, against an nfet_01v8
(W 4, L 0.5). It trips at 0.36 to 0.40 VDD at every corner, and the set
path is one gate shorter. MB1 is a stack of eight MB2 units (W 1, L 4),
the fold has L 8, and the leg diode is four units, two in series and two
in parallel. K now grows by 25.7 % to 29.9 % from 1.6 to 2.0 V and falls
by 3.0 % to 5.6 % from 0 to 70 C (`signoff sim -j 2
build/scratch/dlyh2.toml dly ...`, same crossings, 2026-12-23). The 20 mV
dead-time error runs from +0.63 ns (ff_hot) to +1.38 ns (ss_hot) at the
four corners. Over the supply and temperature crossings it still spreads
from +0.22 to +1.46 ns, because the delay that the dead-time bench asks
for grows far less with VDD than the sine law says (doc/blocks_switching.rst,
section 2.7).

Not fixed: the sigma of the delay at 0 legs under mismatch is 0.066 to
0.072 ns against 0.06 ns (doc/blocks_switching.rst, section 2.6). Larger
units, a larger first mirror and a larger CB1 all failed on the channel
charge that must settle within the 1 us active window.
