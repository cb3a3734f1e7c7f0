# uluboost

uluboost is the input boost converter of an implantable biosensor's
power-management unit on SKY130. It runs from 20 to 150 mV from a harvester
and boosts into a 1.6 to 2.0 V storage node through an external 10 uH
inductor, in discontinuous conduction at 50 kHz. MP opens at zero current,
and the dead time from MN turn-off to MP turn-on adapts to the on-time code,
so that the switch node reaches Vout as MP closes. The storage node gains
charge only above the break-even input given in section 5 of the datasheet,
31.5 to 40.7 mV over the corners in the cycle model of the CI run of
fbfea1a. Below it the converter still switches and locks, but the control
and driver power that it draws from VOUT exceeds the power it delivers.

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
| ulb_ctrl | binary search and tracking of the 6-bit code, decoder to the seven legs; synthesised and routed by the stock sky130hd OpenROAD flow (flow/run.sh) |

The real-number model of one switching cycle is model/ulb_model.sv
(doc/cycle_model.rst). Its parameters come from block simulations of the
cells above at each corner (python/uluboost/params.py and ctrl.py), and the
controller's logic bench runs the RTL around it. The datasheet is
doc/datasheet.rst.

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
| EN | input | enable; hold it low until VDD is at least 1.6 V, because with EN high while VDD rises from 0 the bias can stay off, and the converter then starts only after EN is taken low and high again |
| RST_N | input | asynchronous reset of the controller, active low |
| LOCK | output | the controller is tracking |
| CODE5 to CODE0 | output | on-time code, for test |

## 3. Results

The table below is signoff's spec/table.md from `signoff run
signoff/uluboost.toml` in CI (`.ci/run` in a fresh clone of commit fbfea1a
with an empty HOME and eight cores, 2026-12-23, CI exit 0, verdict SIGNOFF
OPEN, with only the rows and the fault of signoff/pending left open).
ulb_dly is simulated from its extracted layout, every other block from its
schematic; the model rows are the cycle model's and the logic and flow rows
the controller's. Every unmet row is listed in signoff/pending with its
best figure and attempts.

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
| Dead-time error at Vin 150 mV under mismatch, delay-element bench | at least -0.5, at most 1 | -0.34437 | ns | tt sample 11 | -0.34437 | -0.12108 | met on the schematic |
| Switching cycles from enable to lock, bias cold, Vin 20 mV | at most 12 | 10 | cycles | ss_cold | 9 | 10 | met on the schematic |
| Switching cycles from enable to lock, bias cold, Vin 100 mV | at most 12 | 10 | cycles | ss_cold | 9 | 10 | met on the schematic |
| Switching cycles from enable to lock, bias cold, Vin 150 mV | at most 12 | 10 | cycles | ss_cold | 9 | 10 | met on the schematic |
| Bias current within 5% of final, from enable with every node at 0 V | at most 20 | 10.663 | us | ss_cold | 3.8298 | 10.663 | met on the schematic |
| Current from Vout while disabled, 37 C, stretch | at most 100 | 8.3953 | nA | ff_hot temp=37 | 0.6419 | 8.3953 | met on the schematic (stretch) |
| Efficiency gain over fixed maximum dead time at Vin 40 mV, model | at least 1 | 5.0436 | points | ff_hot | 5.0436 | 6.5191 | met on the schematic |
| Model minus transistor efficiency at Vin 100 mV | at least -2, at most 2 | -0.33407 | points | tt | -0.33407 | -0.26173 | met on the schematic |
| Self-checking bench of the controller around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test: output bits unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Detailed-route violations of the controller, stock sky130hd flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow corner, 5% derate | at least 0 | 996.33 | ns | tt | 996.33 | 996.33 | met |
| Worst setup slack at the fast corner, 5% derate | at least 0 | 998.67 | ns | tt | 998.67 | 998.67 | met |
| Worst hold slack at the slow corner, 5% derate | at least 0 | 0.8486 | ns | tt | 0.8486 | 0.8486 | met |
| Worst hold slack at the fast corner, 5% derate | at least 0 | 0.2465 | ns | tt | 0.2465 | 0.2465 | met |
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
| Dead-time error at Vin 150 mV under mismatch, delay-element bench, outer corners | at least -0.5, at most 1 | -0.15441 | ns | ff_hot sample 18 | -0.15441 | 0.082213 | met on the schematic |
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
| Controller power from VDD over a search, synthesised netlist | at most 1 | 0.077222 | uW | ff_hot | 0.034187 | 0.077222 | met |
| Efficiency at Vin 100 mV with the controller's power, model | at least 70 | 78.332 | % | ff_hot | 78.332 | 85.262 | met on the schematic |
| Body-diode loss of the fixed maximum dead time against Vdiode I terr fs, Vin 20 mV, model | at least -10, at most 10 | -9.1297 | % | ss_hot | -9.1297 | -3.6749 | met on the schematic |
| Body-diode loss of the fixed maximum dead time against Vdiode I terr fs, Vin 40 mV, model | at least -10, at most 10 | -9.8381 | % | ss_hot | -9.8381 | -6.5576 | met on the schematic |
| Body-diode loss of the fixed maximum dead time against Vdiode I terr fs, Vin 100 mV, model | at least -10, at most 10 | -4.9582 | % | ss_hot | -4.9582 | -3.4968 | met on the schematic |
| Transistor 40 mV lock codes against the model's pair, largest distance | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |

`signoff run signoff/ulb_dly.toml` passed DRC, LVS, extraction and
leg_resolution in the same run (SIGNOFF PASS), and the planted leg cut was
caught. The drawn block measures 11,577 um2.

The main changes against the second delivery are the parts of the third:

- The cycle model (model/ulb_model.sv) agrees with the transistor
  converter at 100 mV within -0.26 to -0.33 points at the four corners, and
  gives 5.0 to 6.5 points of adaptive gain at 40 mV. At tt the transistor
  converter at 40 mV locks on the model's codes 7 and 8.
- The model's comparator decision now counts LX ringing back to Vout after
  the diode stops, which moved its lock codes up by one or two to the
  transistors' (doc/failures/31).
- The decoder index takes the code plus 3 (was 2), so code 5 takes the
  first leg. Without it the model locked at 40 mV on codes 4 and 5 at
  ss_hot, both at the fixed maximum dead time, with no adaptive gain
  (doc/failures/32). No locked code of the converter benches changes its
  legs.
- The controller's power comes from its synthesised netlist on the kit's
  cells in ngspice, 34 to 77 nW over a search (ctrl bench). With it the
  control power at 100 mV and tt is 3.01 uW, against 2.96 uW without it.
  The converter runs take the controller as RTL, which draws no power,
  because its netlist in every time point would roughly triple a run's
  cost.
- The logic bench runs the RTL around the model at 20, 40, 100 and 150 mV
  (252 checks, no failure), the reset test in Icarus finds no unknown
  output bit, and the stock flow routes the controller with no violation,
  a worst hold slack of 0.25 ns at the fast corner and 1,574 um2 of cells.
- The planted MN width slip drops the model's efficiency at 100 mV to 61 %
  at tt and is caught; the planted search slip is caught by the logic
  bench.

Each run is budgeted by time points, not by seconds. The table below gives
the time points of the same CI run (tools/timepoints.py, which now also
counts the decks of the command benches).

| Bench | Runs | Time points | Budget |
|---|---|---|---|
| eff100 | 4 | 17,648 to 18,524 | 32,000 |
| conv20 | 4 | 16,602 to 17,536 | 32,000 |
| conv150 | 4 | 19,220 to 19,988 | 32,000 |
| modes | 4 | 14,817 to 15,992 | 40,000 |
| dtedge | 94 | 917 to 1,022 an edge at the nominal corners | 1,500 an edge |
| tmr | 12 | 5,390 to 6,401 | none |
| model | 4 | 11,020 to 11,439 (block runs and controller) | none |
| agree | 4 | 27,167 to 28,246, 44,630 at tt with the 40 mV run | none |
| ctrl | 4 | 1,638 to 1,798 | none |

That run took 17 min 48 s and 108 CPU-minutes on eight cores of this
machine, for 705,714 time points over 134 runs, and the fault reruns on
top. The second delivery's CI took 8 min 51 s and 64 CPU-minutes. Each
bench's `minutes` is three times its slowest run at about 15 ms a point.
The two-core budget was checked on commit ece8167 with `taskset -c 0,1
.ci/run` in a fresh clone with an empty HOME (same design, CI exit 0, same
verdict). It took 81 min 0 s and 150 CPU-minutes, with 68.6 minutes in the
converter's spec check and 10.8 minutes in its faults. That is over the
60 minutes that a two-core machine allows, and it is listed in
signoff/pending. The second delivery's two-core run took 37 min 29 s.

doc/cycle100_tt.png shows locked cycle 14 of eff100 at tt from the same
run.

## 4. Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(SKY130 under PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog 13, xschem,
Magic, Yosys, OpenROAD and OpenSTA and the sign-off command on PATH, and
OpenROAD-flow-scripts under FLOW_HOME). The first passes the tests, the
second runs the main job, which builds every netlist, the ulb_dly layout and
the controller with its synthesised netlist and then signs the drawn delay
element and the converter off:

    python3 -m pip install -e . && make test
    python3 -m pip install -e . && make signoff

`make test` runs the controller's Icarus testbench, the logic bench around
the cycle model at the committed typical parameters and the pytest suite. CI runs .ci/run, which installs what it uses, runs
`make test` and then `signoff run` on every configuration in signoff/.

The sign-off command `signoff` is a required tool of this project. Its last
line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints. matplotlib, which pip installs with the
package, is needed only for the plot scripts in tools/.

Two longer runs are make targets outside CI. `make reference` runs conv20
and conv150 against reference runs on a 0.1 ns breakpoint grid at tt and
ss_cold (doc/time_step.rst), and `make crossings` runs the short block
benches at the supply, temperature and resistor-capacitor combinations that
the corners do not pair. `make timer-schematic` rewrites cells/ulb_tmr.sch
from tools/ulb_tmr_sch.py. `make model-params` rewrites the committed
typical parameters of the model, model/tt/ulb_params.svh, from the model
bench at tt. The datasheet's plots come from
`python3 tools/plot_datasheet.py build/signoff/uluboost doc` and
`python3 tools/plot_cycle.py RAW 14 doc/cycle100_tt.png` after a whole
sign-off run, and its area estimates from `python3 tools/block_area.py`.
