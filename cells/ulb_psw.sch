v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pdrv}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {sized by the MP gate taper} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 220 0 0 {name=MP1 W=20 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l5 lab=p1}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=pdrv}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VOUT}
T {hvt because pfet_01v8 at L 0.15 leaks 0.36 uA here at ff_hot. W 20 gives the drive of a plain W 14} 150 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN2 W=30 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=pg}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
T {pulls the MP gate down, sets the turn-on edge} 150 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 660 0 0 {name=MP2 W=80 L=0.15 nf=16 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l13 lab=pg}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VOUT}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=VOUT}
T {hvt pull-up sets the ZCS turn-off edge and leaks little} 150 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 880 0 0 {name=MP W=1500 L=0.15 nf=300 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l17 lab=LX}
C {lab_pin.sym} -20 880 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 20 850 0 1 {name=l19 lab=VOUT}
C {lab_pin.sym} 20 880 0 1 {name=l20 lab=VOUT}
T {hvt for leakage at ff_hot, about 3 ohm, conduction loss stays small} 150 870 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cw1 value=10f m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l21 lab=p1}
C {lab_pin.sym} 0 1130 0 0 {name=l22 lab=VSS}
T {wire load estimate} 150 1090 0 0 0.2 0.2 {}
C {capa.sym} 0 1320 0 0 {name=Cw2 value=80f m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 0 1350 0 0 {name=l24 lab=VSS}
T {wire load estimate, gate bus across the MP array} 150 1310 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pdrv}
C {opin.sym} -400 40 0 0 {name=p2 lab=pg}
C {iopin.sym} -400 80 0 0 {name=p3 lab=LX}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {Last pFET driver stages and the power pFET MP} -400 -240 0 0 0.3 0.3 {}
