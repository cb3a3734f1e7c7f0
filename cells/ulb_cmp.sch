v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail switch} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=dp}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {thick oxide, LX swings 0.7 V beyond both rails} 150 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=dn}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 lab=op}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=on}
C {lab_pin.sym} 20 690 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l17 lab=on}
C {lab_pin.sym} -20 880 0 0 {name=l18 lab=op}
C {lab_pin.sym} 20 910 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 20 880 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l21 lab=op}
C {lab_pin.sym} -20 1100 0 0 {name=l22 lab=on}
C {lab_pin.sym} 20 1070 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l25 lab=on}
C {lab_pin.sym} -20 1320 0 0 {name=l26 lab=op}
C {lab_pin.sym} 20 1290 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 1320 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l29 lab=op}
C {lab_pin.sym} -20 1540 0 0 {name=l30 lab=strobe}
C {lab_pin.sym} 20 1510 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 1540 0 1 {name=l32 lab=VDD}
T {precharge} 150 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l33 lab=on}
C {lab_pin.sym} -20 1760 0 0 {name=l34 lab=strobe}
C {lab_pin.sym} 20 1730 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 1760 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MR3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l37 lab=dp}
C {lab_pin.sym} -20 1980 0 0 {name=l38 lab=strobe}
C {lab_pin.sym} 20 1950 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 1980 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MR4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l41 lab=dn}
C {lab_pin.sym} 680 0 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 720 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l44 lab=VDD}
C {sky130_stdcells/inv_1.sym} 700 220 0 0 {name=XI0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 220 0 0 {name=l45 lab=strobe}
C {lab_pin.sym} 740 220 0 1 {name=l46 lab=strobeb}
C {sky130_stdcells/nor2_1.sym} 700 440 0 0 {name=XI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 420 0 0 {name=l47 lab=op}
C {lab_pin.sym} 640 460 0 0 {name=l48 lab=strobeb}
C {lab_pin.sym} 760 440 0 1 {name=l49 lab=hset}
T {LX above VOUT pulls op low, read only while strobed because LX edges kick op through M1} 850 430 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 700 660 0 0 {name=XI2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 640 0 0 {name=l50 lab=on}
C {lab_pin.sym} 640 680 0 0 {name=l51 lab=strobeb}
C {lab_pin.sym} 760 660 0 1 {name=l52 lab=lset}
T {matches the load on op} 850 650 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 880 0 0 {name=XV1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 860 0 0 {name=l53 lab=op}
C {lab_pin.sym} 640 900 0 0 {name=l54 lab=on}
C {lab_pin.sym} 760 880 0 1 {name=l55 lab=vraw}
C {sky130_stdcells/and2_1.sym} 700 1100 0 0 {name=XV4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 1080 0 0 {name=l56 lab=vraw}
C {lab_pin.sym} 640 1120 0 0 {name=l57 lab=strobe}
C {lab_pin.sym} 760 1100 0 1 {name=l58 lab=vset}
C {sky130_stdcells/nor2_1.sym} 700 1320 0 0 {name=XH1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 1300 0 0 {name=l59 lab=clear}
C {lab_pin.sym} 640 1340 0 0 {name=l60 lab=hib}
C {lab_pin.sym} 760 1320 0 1 {name=l61 lab=hi}
T {reset-dominant output latches, cleared when NON falls} 850 1310 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 700 1540 0 0 {name=XH2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 1520 0 0 {name=l62 lab=hset}
C {lab_pin.sym} 640 1560 0 0 {name=l63 lab=hi}
C {lab_pin.sym} 760 1540 0 1 {name=l64 lab=hib}
C {sky130_stdcells/nor2_1.sym} 700 1760 0 0 {name=XV2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 1740 0 0 {name=l65 lab=clear}
C {lab_pin.sym} 640 1780 0 0 {name=l66 lab=validb}
C {lab_pin.sym} 760 1760 0 1 {name=l67 lab=valid}
C {sky130_stdcells/nor2_1.sym} 700 1980 0 0 {name=XV3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 1960 0 0 {name=l68 lab=vset}
C {lab_pin.sym} 640 2000 0 0 {name=l69 lab=valid}
C {lab_pin.sym} 760 1980 0 1 {name=l70 lab=validb}
C {capa.sym} 1400 0 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l71 lab=op}
C {lab_pin.sym} 1400 30 0 0 {name=l72 lab=VSS}
T {wire load estimate} 1550 -10 0 0 0.2 0.2 {}
C {capa.sym} 1400 220 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 1400 190 0 0 {name=l73 lab=on}
C {lab_pin.sym} 1400 250 0 0 {name=l74 lab=VSS}
T {wire load estimate} 1550 210 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=strobe}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clear}
C {opin.sym} -400 160 0 0 {name=p5 lab=hi}
C {opin.sym} -400 200 0 0 {name=p6 lab=valid}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {Strobed StrongARM comparator with output latches} -400 -240 0 0 0.3 0.3 {}
