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

RESULTS_TABLE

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
