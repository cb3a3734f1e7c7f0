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
SystemVerilog in rtl/. ulb_dly is also drawn, by the Magic script
layout/ulb_dly.tcl, and every converter and dead-time run simulates its
capacitance extraction (doc/ulb_dly_layout.png).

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
| ulb_nsw | MN (2.4 mm) and its tapered driver, turned off through a copy of the pFET path's stages, enabled only while the MP gate is high |
| ulb_psw | MP (1.5 mm, hvt) and the last two driver stages |
| ulb_dly | current-starved dead-time stage with M0 and seven legs from one unit device, a set gate tripping at a fixed fraction of VDD, the reset-dominant on-latch, first pFET driver stages; drawn |
| ulb_tmr | gate-oxide ramp timer with a unit-cell DAC into a diffusion resistor and a 250 ns one-shot; schematic written by tools/ulb_tmr_sch.py |
| ulb_cmp | strobed StrongARM comparator on thick-oxide inputs, with output latches |
| ulb_bias | 50 nA beta multiplier with strong-inversion mirror stacks, start-up, enable and a ready flag |
| ulb_damp | thick-oxide ring damper from LX to VIN |
| ulb_seq | NON gating, strobe and clear pulses, damper and active-window enables, damper held from run low until the first NON |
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

The table below is signoff's spec/table.md from `signoff run
signoff/uluboost.toml` in CI (`.ci/run` in a fresh clone of commit 823be0b
with an empty HOME, 2026-12-23, verdict SIGNOFF FAIL only because the two
overshoot rows of signoff/pending had nothing left to fail under them,
since removed, and the planted bias fault was not caught, since listed in
signoff/pending). ulb_dly is
simulated from its extracted layout, every other block from its schematic.
Rows without a figure belong to parts that are not built yet. Every unmet
or unmeasured row is listed in signoff/pending with its best figure and
attempts.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Net power into the storage node at Vin 100 mV, typical | at least 0 | 21.929 | uW | tt | 21.929 | 21.929 | met on the schematic |
| Net power into the storage node at Vin 100 mV | at least 0 | 20.586 | uW | ff_hot | 20.586 | 22.818 | met on the schematic |
| Efficiency at Vin 100 mV | at least 70 | 78.895 | % | ff_hot | 78.895 | 85.706 | met on the schematic |
| Efficiency at Vin 100 mV, stretch | at least 80 | 78.895 | % | ff_hot | 78.895 | 85.706 | missed on the schematic (stretch) |
| Control and driver power from Vout at Vin 100 mV | at most 5 | 2.9598 | uW | tt | 2.9598 | 2.9598 | met on the schematic |
| Inductor current at pFET turn-off, Vin 20 mV | at least -0.8, at most 0.8 | -0.60575 | mA | ff_hot | -0.60575 | 0.22361 | met on the schematic |
| Inductor current at pFET turn-off, Vin 150 mV | at least -0.8, at most 0.8 | -0.57591 | mA | ff_hot | -0.57591 | 0.38115 | met on the schematic |
| Dead-time error (pFET gate-on minus LX crossing Vout), Vin 20 mV | at least -1, at most 2 | 0.9337 | ns | ss_hot | 0.26649 | 0.9337 | met on the schematic |
| Dead-time error (pFET gate-on minus LX crossing Vout), Vin 150 mV | at least -0.5, at most 1 | -0.24326 | ns | tt | -0.24326 | -0.020954 | met on the schematic |
| Dead-time error at Vin 20 mV under mismatch, delay-element bench | at least -1, at most 2 | 0.18055 | ns | tt sample 10 | 0.18055 | 0.53967 | met on the schematic |
| Dead-time error at Vin 150 mV under mismatch, delay-element bench | at least -0.5, at most 1 | -0.33285 | ns | tt sample 11 | -0.33285 | -0.11956 | met on the schematic |
| Switching cycles from enable to lock, bias cold, Vin 20 mV | at most 12 | 10 | cycles | ss_cold | 9 | 10 | met on the schematic |
| Switching cycles from enable to lock, bias cold, Vin 100 mV | at most 12 | 10 | cycles | ss_cold | 9 | 10 | met on the schematic |
| Switching cycles from enable to lock, bias cold, Vin 150 mV | at most 12 | 10 | cycles | ss_cold | 9 | 10 | met on the schematic |
| Bias current within 5% of final, from enable with every node at 0 V | at most 20 | 10.663 | us | ss_cold | 3.8298 | 10.663 | met on the schematic |
| Current from Vout while disabled, 37 C, stretch | at most 100 | 8.3953 | nA | ff_hot temp=37 | 0.6419 | 8.3953 | met on the schematic (stretch) |
| Efficiency gain over fixed maximum dead time at Vin 40 mV, model | at least 1 |  | points |  |  |  | not measured |
| Model minus transistor efficiency at Vin 100 mV | at least -2, at most 2 |  | points |  |  |  | not measured |
| Self-checking bench of the controller around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test: output bits unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Detailed-route violations of the controller, stock sky130hd flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Time points of the 16-cycle converter run at 100 mV | at most 32000 | 18524 |  | ss_hot | 17648 | 18524 | met on the schematic |
| Time points of the 16-cycle converter run at 20 mV | at most 32000 | 17536 |  | ss_hot | 16602 | 17536 | met on the schematic |
| Time points of the 16-cycle converter run at 150 mV | at most 32000 | 19988 |  | ss_hot | 19220 | 19988 | met on the schematic |
| Time points of the 20-cycle modes run | at most 40000 | 15992 |  | ss_hot | 14817 | 15992 | met on the schematic |
| Time points of one MN turn-off in the dead-time bench | at most 1500 | 1022 |  | ss_hot | 917 | 1022 | met on the schematic |
| Bias current at the rise of ready over its final value, from enable with every node at 0 V | at least 0.8, at most 1.2 | 0.9412 |  | tt sample 13 | 0.9412 | 0.95553 | met on the schematic |
| Falls of ready after its first rise, from enable with every node at 0 V | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Current from Vout while disabled, Vout 1.6 and 2.0 V, 0 and 70 C | at most 1000 | 32.09 | nA | ff_hot temp=70 vdd=2.0 | 0.57427 | 32.09 | met on the schematic |
| Current from VDD over the idle part of the locked cycles, Vin 100 mV | at most 500 | 272.74 | nA | ff_hot | 191.03 | 272.74 | met on the schematic |
| Dead-time error at Vin 20 mV under mismatch, delay-element bench, outer corners | at least -1, at most 2 | 0.96042 | ns | ss_cold sample 22 | 0.043453 | 0.96042 | met on the schematic |
| Dead-time error at Vin 150 mV under mismatch, delay-element bench, outer corners | at least -0.5, at most 1 | -0.15441 | ns | ff_hot sample 18 | -0.15441 | 0.086643 | met on the schematic |
| LX above Vout over the locked cycles, Vin 100 mV | at most 0.5 | 0.3089 | V | ss_cold | 0.134 | 0.3089 | met on the schematic |
| LX above Vout over the locked cycles, Vin 20 mV | at most 0.5 | 0.43416 | V | ss_hot | 0.13764 | 0.43416 | met on the schematic |
| LX above Vout over the locked cycles, Vin 150 mV | at most 0.5 | 0.27529 | V | ss_cold | 0.13726 | 0.27529 | met on the schematic |
| MP on while run is low or over 300 ns, a runt NON at the MN gate, or MN and MP on together | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Timer on-time spread over five converter cycles, act from ulb_seq and pon from the on-latch | at most 1 | 0.15 | ns | ss_cold | 0.1 | 0.15 | met on the schematic |
| Timer supply with en low and the bias running, after a cycle | at most 10 | 0.66425 | nA | ff_hot temp=70 vdd=2.0 | 0.21399 | 0.66425 | met on the schematic |
| Timer on-time at code 0 | at least 3, at most 5 | 5.67 | ns | ss_cold temp=0 vdd=1.6 | 2.78 | 5.67 | missed on the schematic |
| Timer step, average from code 0 to 63 | at least 1.6, at most 2.4 | 2.2227 | ns | ss_cold temp=70 vdd=1.6 | 1.986 | 2.2227 | met on the schematic |
| Timer step from code 0 to 1 | at least 1.6, at most 2.4 | 2.37 | ns | ff_hot temp=70 vdd=2.0 | 1.69 | 2.37 | met on the schematic |
| Timer step from code 1 to 2 | at least 1.6, at most 2.4 | 2.4 | ns | tt temp=70 vdd=1.6 | 2.12 | 2.4 | met on the schematic |
| Timer step from code 31 to 32, the largest carry | at least 1.6, at most 2.4 | 2.23 | ns | ss_cold temp=70 vdd=1.6 | 1.97 | 2.23 | met on the schematic |
| Timer on-time at code 63, 126 ns plus the least offset | at least 129 | 127.9 | ns | ff_hot temp=0 vdd=2.0 | 127.9 | 145.2 | missed on the schematic |
| Timer one-shot with the bias off | at most 300 | 298.78 | ns | ss_cold temp=70 vdd=1.6 | 206.49 | 298.78 | met on the schematic |

`signoff run signoff/ulb_dly.toml` passes DRC, LVS, extraction and
leg_resolution (smallest delay step per added leg 36.3 ps at ss_cold), and
the planted leg cut is caught (SIGNOFF PASS in the same CI run). The drawn
block measures 11,577 um2.

The main changes against the first delivery are the drawn ulb_dly, the
reworked timer, the bias ready flag, rail ties in every block that is off,
leak-free delay cells in ulb_seq and hvt pull-ups in the drivers, which took
the disabled current at ff_hot from 1,770 nA (ss_cold, first delivery) and
604 nA to at most 8.4 nA at 37 C. MN is turned off through a copy of the
stages that close MP, so the fixed part of the dead time follows supply,
temperature and process, and the 150 mV dead time sits at -0.24 to
-0.02 ns, where LX passes Vout by at most 0.28 V (doc/failures/27). The
bias mirrors run in strong inversion, and ulb_dly takes its leg current
through matched stacks and a four-unit diode and sets its on-latch from a
gate that trips at a fixed fraction of VDD. The 20 mV sigma under mismatch
fell from 0.28 to 0.10 ns at tt (doc/failures/25, 26). The damper is held
from run low until the first NON, because the comparator's hold cells power
up in either state (doc/failures/29, 30). Control power counts the
VOUT-fed pFET drivers (pdrv_uw), but not yet the controller, whose netlist
is not built. Lock is read from the LOCK pin. The comparator's output
latches are hold cells on 30 fF, because ngspice flipped the cross-coupled
NOR2 latches inside one time step, and the damper is enabled only while
the MP gate is high (doc/failures/23). The controller's outputs reach the
analog side 250 ns after the Verilog event, so that d_cosim never cuts a
step back (doc/failures/22).

Each run is budgeted by time points, not by seconds. The step window of
benches/stepwindow.inc replaced the 0.5 ns breakpoint grid, and the
converter and modes runs set chgtol to 5e-14 C and use KLU
(doc/time_step.rst). The table below gives the time points of the same CI
run.

| Bench | Runs | Time points | Budget | First delivery |
|---|---|---|---|---|
| eff100 | 4 | 17,648 to 18,524 | 32,000 | about 74,000 |
| conv20 | 4 | 16,602 to 17,536 | 32,000 | about 75,000 |
| conv150 | 4 | 19,220 to 19,988 | 32,000 | about 74,000 |
| modes | 4 | 14,817 to 15,992 | 40,000 | about 89,000 |
| dtedge | 94 | 917 to 1,022 an edge at the nominal corners, 1,721 to 2,160 a run | 1,500 an edge | not counted |
| tmr | 12 | 5,390 to 6,401 | none | not counted |

CI prints the time points of every run and their sum (tools/timepoints.py).
That run took 8 min 51 s and 64 CPU-minutes on eight cores of this machine,
for 526,580 time points over 122 runs. The timer bench now steps finely
over en, the bias kick and the trip, which corrected its figures by up to
2.1 ns (doc/time_step.rst, section 4), and its rows sweep Vout and
temperature at one corner of each process. The dead-time bench no longer
runs a 9 us active window before its edge, so it fell from 232,000 to
176,000 points. Each bench's `minutes` is three times its slowest run at
15 ms a point, the worst cost seen here with eight runs sharing eight
cores. The two-core budget was last checked on commit f7679dd with
`taskset -c 0,1 .ci/run` (37 min 29 s for 563,106 points); this run has
fewer points.

doc/cycle100_tt.png shows one locked 100 mV cycle of the first delivery. It
was not drawn again for this one.

## 4. Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(SKY130 under PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog 13, xschem,
Magic and the sign-off command on PATH). The first passes the tests, the second
runs the main job, which builds every netlist, the ulb_dly layout and the
controller and then signs the drawn delay element and the converter off:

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

Two longer runs are make targets outside CI. `make reference` runs conv20
and conv150 against reference runs on a 0.1 ns breakpoint grid at tt and
ss_cold (doc/time_step.rst), and `make crossings` runs the short block
benches at the supply, temperature and resistor-capacitor combinations that
the corners do not pair. `make timer-schematic` rewrites cells/ulb_tmr.sch
from tools/ulb_tmr_sch.py.
