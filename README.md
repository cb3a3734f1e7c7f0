# uluboost

uluboost is the input boost converter of an implantable biosensor's
power-management unit on SKY130. It takes 20 to 150 mV from a harvester and
charges a 1.6 to 2.0 V storage node through an external 10 uH inductor, in
discontinuous conduction at 50 kHz. MP opens at zero current, and the dead
time from MN turn-off to MP turn-on adapts to the on-time code, so that the
switch node reaches Vout as MP closes.

## 1. Block diagram

The converter is built from the blocks below. Every analog block is a
transistor-level xschem schematic in cells/, the top level and the controller
wrapper are hand-written SPICE in spice/, and the controller is synthesisable
SystemVerilog in rtl/.

```
 harvester 100R  VIN  10uH 0.3R   LX                       VOUT (storage, MP n-well)
 Vth --/\/\--+--+---UUUU--/\/\---+---------[ MP ]--------+------------
             |  |                |           ^ ulb_psw    |
          10uF  +--[ ulb_damp ]--+           | pdrv       +--VDD (control supply)
             |                   |     [ ulb_dly ]<-sw[6:0]--[ ulb_ctrl ]<-- CLK EN RST_N
            GND             [ MN ]        ^    ^ toff            ^  | code[5:0]
                            ulb_nsw       |    |                 |  v
 NON --[ ulb_seq ]--non_g---------------->+ [ ulb_tmr ]<-ibt  cmp_hi [ ulb_cmp ]<-- LX, VOUT
          strobe, damp, window                    ^               ^ strobe
                                        [ ulb_bias ]--ibd--> ulb_dly
```

| Cell | Function |
|---|---|
| ulb_nsw | MN (2.4 mm) and its tapered driver, enabled only while the MP gate is high |
| ulb_psw | MP (1.5 mm, hvt) and the last two driver stages |
| ulb_dly | current-starved dead-time stage with M0 and seven legs, the reset-dominant on-latch, first pFET driver stages |
| ulb_tmr | capacitor-ramp on-time timer with a binary-weighted DAC and a 250 ns one-shot |
| ulb_cmp | strobed StrongARM comparator on thick-oxide inputs, with output latches |
| ulb_bias | 50 nA beta multiplier with start-up, enable and a ready flag |
| ulb_damp | thick-oxide ring damper from LX to VIN |
| ulb_seq | NON gating, strobe and clear pulses, damper and active-window enables |
| ulb_ctrl | binary search and tracking of the 6-bit code, decoder to the seven legs |

## 2. Ports

The subcircuit `uluboost` in spice/uluboost.spice has the ports below.

| Port | Direction | Function |
|---|---|---|
| VOUT | inout | storage node, MP source and n-well |
| VDD | supply | control and driver supply, tied to VOUT outside the IP |
| VSS | ground | control ground |
| PGND | ground | MN source |
| LX | inout | switch node |
| VIN | input | inductor input node, for the ring damper |
| CLK | input | 50 kHz clock |
| NON | input | 1.0 us nFET on-time pulse, rising with CLK |
| EN | input | enable |
| RST_N | input | asynchronous reset of the controller, active low |
| LOCK | output | the controller is tracking |
| CODE5 to CODE0 | output | on-time code, for test |

## 3. Results

The table below is signoff's spec/table.md from the run of .ci/run in a
fresh clone of commit b9bf32e on 2026-12-22 (`signoff run
signoff/uluboost.toml`, verdict SIGNOFF OPEN). Every figure comes from the
schematic netlists of the leaf cells; nothing is drawn or extracted yet.
Rows without a figure belong to parts that are not built yet, and they are
listed in signoff/pending with every unmet row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Net power into the storage node at Vin 100 mV, typical | at least 0 | 22.753 | uW | tt | 22.753 | 22.753 | met on the schematic |
| Net power into the storage node at Vin 100 mV | at least 0 | 20.496 | uW | ff_hot | 20.496 | 22.753 | met on the schematic |
| Efficiency at Vin 100 mV | at least 70 | 78.627 | % | ff_hot | 78.627 | 86.639 | met on the schematic |
| Efficiency at Vin 100 mV, stretch | at least 80 | 78.627 | % | ff_hot | 78.627 | 86.639 | missed on the schematic (stretch) |
| Control and driver power from Vout at Vin 100 mV | at most 5 | 1.55 | uW | tt | 1.55 | 1.55 | met on the schematic |
| Inductor current at pFET turn-off, Vin 20 mV | at least -0.8, at most 0.8 | -0.73921 | mA | ss_cold | -0.73921 | 0.21921 | met on the schematic |
| Inductor current at pFET turn-off, Vin 150 mV | at least -0.8, at most 0.8 | 0.72154 | mA | tt | -0.67966 | 0.72154 | met on the schematic |
| Dead-time error (pFET gate-on minus LX crossing Vout), Vin 20 mV | at least -1, at most 2 | 1.0633 | ns | ss_cold | 0.19169 | 1.0633 | met on the schematic |
| Dead-time error (pFET gate-on minus LX crossing Vout), Vin 150 mV | at least -0.5, at most 1 | 0.70623 | ns | ss_cold | 0.3382 | 0.70623 | met on the schematic |
| Dead-time error at Vin 20 mV under mismatch, delay-element bench | at least -1, at most 2 | -0.26767 | ns | tt sample 11 | -0.26767 | 0.91717 | met on the schematic |
| Dead-time error at Vin 150 mV under mismatch, delay-element bench | at least -0.5, at most 1 | 0.54234 | ns | tt sample 6 | 0.35821 | 0.54234 | met on the schematic |
| Switching cycles from enable to lock, bias cold, Vin 20 mV | at most 12 | 7 | cycles | tt | 6 | 7 | met on the schematic |
| Switching cycles from enable to lock, bias cold, Vin 100 mV | at most 12 | 7 | cycles | tt | 6 | 7 | met on the schematic |
| Switching cycles from enable to lock, bias cold, Vin 150 mV | at most 12 | 7 | cycles | ss_cold | 5 | 7 | met on the schematic |
| Bias current within 5% of final, from enable with every node at 0 V | at most 20 | 1.3861 | us | ss_cold | 1.3647 | 1.3861 | met on the schematic |
| Current from Vout while disabled, 37 C, stretch | at most 100 | 1769.7 | nA | ss_cold temp=37 | 11.409 | 1769.7 | missed on the schematic (stretch) |
| Efficiency gain over fixed maximum dead time at Vin 40 mV, model | at least 1 |  | points |  |  |  | not measured |
| Model minus transistor efficiency at Vin 100 mV | at least -2, at most 2 |  | points |  |  |  | not measured |
| Self-checking bench of the controller around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test: output bits unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Detailed-route violations of the controller, stock sky130hd flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| MP on while run is low or over 300 ns, a runt NON at the MN gate, or MN and MP on together | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Timer on-time at code 0 | at least 3, at most 5 | 9.049 | ns | ss_cold | 4.091 | 9.049 | missed on the schematic |
| Timer step, average from code 0 to 63 | at least 1.6, at most 2.4 | 2.5433 | ns | ss_cold | 1.5751 | 2.5433 | missed on the schematic |
| Timer step from code 0 to 1 | at least 1.6, at most 2.4 | 1.619 | ns | ff_hot | 1.619 | 2.009 | met on the schematic |
| Timer step from code 1 to 2 | at least 1.6, at most 2.4 | 2.593 | ns | ss_cold | 1.765 | 2.593 | missed on the schematic |
| Timer step from code 31 to 32, the largest carry | at least 1.6, at most 2.4 | 3.675 | ns | ss_cold | 1 | 3.675 | missed on the schematic |
| Timer on-time at code 63, 126 ns plus the least offset | at least 129 | 103.32 | ns | ff_hot | 103.32 | 169.28 | missed on the schematic |
| Timer one-shot with the bias off | at most 300 | 303.17 | ns | ss_cold | 194.85 | 303.17 | missed on the schematic |

Every locked transistor row is met at tt, ss_cold and ff_hot on the
schematic. The own rows of the on-time timer miss at the outer corners with
the first-cut timer, and the stretch row of the disabled current misses at
ss_cold (1770 nA) and ff_hot (148 nA) because internal bias nodes of the
timer float to mid-rail while it is disabled. Both are listed in
signoff/pending.

The CPU time of each converter run (16 cycles from EN, one thread, eight
runs sharing eight cores) is given below from the `rusage` lines of the
same CI run. The aim is 3 minutes and the limit 5.

| Bench | tt (s) | ss_cold (s) | ff_hot (s) | Time points |
|---|---|---|---|---|
| eff100 | 263 | 270 | 263 | about 74,000 |
| conv20 | 277 | 282 | 278 | about 75,000 |
| conv150 | 255 | 256 | 265 | about 74,000 |
| modes (20 cycles) | 322 | 310 | 315 | about 89,000 |

One converter run alone on an idle machine took 218 s at tt. Most of the
time goes to the 0.5 ns time-point grid inside the switching window
(benches/stepgrid.inc), without which ngspice steps over the self-timed
edges of the timer and the on-latch.

doc/cycle100_tt.png shows one locked 100 mV cycle (LX, both gates and the
inductor current of cycle 12 of the eff100 run at tt of the same CI run,
plotted by tools/plot_cycle.py).

## 4. Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(SKY130 under PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog 13, xschem
and the sign-off command on PATH). The first passes the tests, the second
runs the main job, which builds every netlist and the controller and then
signs the converter off:

    python3 -m pip install -e . && make test
    python3 -m pip install -e . && make signoff

`make test` runs the controller's Icarus testbench and the pytest suite of
the measurement package. CI runs .ci/run, which installs what it uses, runs
`make test` and then `signoff run` on every configuration in signoff/.

The sign-off command `signoff` is a required tool of this project. Its last
line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints. matplotlib is needed only for
tools/plot_cycle.py.
