v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=db}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=damp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l5 lab=db}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=damp}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=g}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=db}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MP2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l13 lab=g}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=db}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MD W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l17 lab=LX}
C {lab_pin.sym} -20 880 0 0 {name=l18 lab=g}
C {lab_pin.sym} 20 910 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 20 880 0 1 {name=l20 lab=VSS}
T {thick oxide faces LX, about 1 kohm against the 1.6 kohm LC impedance} 150 870 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l21 lab=LX}
C {lab_pin.sym} 0 1130 0 0 {name=l22 lab=VSS}
T {wire load estimate} 150 1090 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=damp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=LX}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VIN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {Ring damper from LX to VIN} -400 -240 0 0 0.3 0.3 {}
