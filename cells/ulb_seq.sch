v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/and2_1.sym} 0 0 0 0 {name=XG1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=non}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=run}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=non_g}
T {NON passes only while run is high} 150 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 220 0 0 {name=XG2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 220 0 0 {name=l4 lab=non_g}
C {lab_pin.sym} 40 220 0 1 {name=l5 lab=noff}
T {drives the delay stage switches} 150 210 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 440 0 0 {name=XG3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 440 0 0 {name=l6 lab=run}
C {lab_pin.sym} 40 440 0 1 {name=l7 lab=runb}
C {sky130_stdcells/buf_1.sym} 0 660 0 0 {name=XP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 660 0 0 {name=l8 lab=pg}
C {lab_pin.sym} 40 660 0 1 {name=l9 lab=pgok}
T {MP gate sensed high} 150 650 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 880 0 0 {name=XS1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 880 0 0 {name=l10 lab=pgok}
C {lab_pin.sym} 40 880 0 1 {name=l11 lab=sa1}
T {strobe about 1.7 ns after MP has opened at tt, four cells of 0.38 ns} 150 870 0 0 0.2 0.2 {}
T {Delay cells are clkdlybuf4s50_1, because the 0.42/0.5 pfet_01v8_hvt inside dlygate4sd3_1 leaks about 1.6 uA in the ss models at 2.0 V and 70 C.} 150 920 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1100 0 0 {name=XS2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1100 0 0 {name=l12 lab=sa1}
C {lab_pin.sym} 40 1100 0 1 {name=l13 lab=sa2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1320 0 0 {name=XS3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1320 0 0 {name=l14 lab=sa2}
C {lab_pin.sym} 40 1320 0 1 {name=l15 lab=sa3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1540 0 0 {name=XS4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1540 0 0 {name=l16 lab=sa3}
C {lab_pin.sym} 40 1540 0 1 {name=l17 lab=sd1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1760 0 0 {name=XS5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1760 0 0 {name=l18 lab=sd1}
C {lab_pin.sym} 40 1760 0 1 {name=l19 lab=sb1}
T {strobe width about 1.6 ns at tt} 150 1750 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1980 0 0 {name=XS6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1980 0 0 {name=l20 lab=sb1}
C {lab_pin.sym} 40 1980 0 1 {name=l21 lab=sb2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 700 0 0 0 {name=XS7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 0 0 0 {name=l22 lab=sb2}
C {lab_pin.sym} 740 0 0 1 {name=l23 lab=sb3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 700 220 0 0 {name=XS8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 220 0 0 {name=l24 lab=sb3}
C {lab_pin.sym} 740 220 0 1 {name=l25 lab=sd2}
C {sky130_stdcells/inv_1.sym} 700 440 0 0 {name=XS9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 440 0 0 {name=l26 lab=sd2}
C {lab_pin.sym} 740 440 0 1 {name=l27 lab=sd2b}
C {sky130_stdcells/and2_1.sym} 700 660 0 0 {name=XS10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 640 0 0 {name=l28 lab=sd1}
C {lab_pin.sym} 640 680 0 0 {name=l29 lab=sd2b}
C {lab_pin.sym} 760 660 0 1 {name=l30 lab=strobe}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 700 880 0 0 {name=XC1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 880 0 0 {name=l31 lab=noff}
C {lab_pin.sym} 740 880 0 1 {name=l32 lab=cd1}
T {clear pulse at NON falling} 850 870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 1100 0 0 {name=XC2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 1100 0 0 {name=l33 lab=cd1}
C {lab_pin.sym} 740 1100 0 1 {name=l34 lab=cd1b}
C {sky130_stdcells/and2_1.sym} 700 1320 0 0 {name=XC3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 1300 0 0 {name=l35 lab=noff}
C {lab_pin.sym} 640 1340 0 0 {name=l36 lab=cd1b}
C {lab_pin.sym} 760 1320 0 1 {name=l37 lab=clear}
C {sky130_stdcells/o21ai_1.sym} 700 1540 0 0 {name=XD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 1500 0 0 {name=l38 lab=cmp_valid}
C {lab_pin.sym} 620 1540 0 0 {name=l38b lab=hold}
C {lab_pin.sym} 620 1580 0 0 {name=l38a lab=pgok}
C {lab_pin.sym} 780 1540 0 1 {name=l39 lab=cvb}
T {damper only while MP is off, so a stray cmp_valid inside the on-time cannot end the active window} 850 1530 0 0 0.2 0.2 {}
T {and from run low until the first NON, because the hold cells of ulb_cmp power up in either state} 850 1560 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 700 1760 0 0 {name=XN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 1760 0 0 {name=l40 lab=non_g}
C {lab_pin.sym} 740 1760 0 1 {name=l41 lab=nd1}
T {NON held about 1.3 ns past its fall at tt, until clear has reset cmp_valid} 850 1750 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 700 1980 0 0 {name=XN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 1980 0 0 {name=l42 lab=nd1}
C {lab_pin.sym} 740 1980 0 1 {name=l43 lab=nd2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1400 0 0 0 {name=XN3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 0 0 0 {name=l44 lab=nd2}
C {lab_pin.sym} 1440 0 0 1 {name=l45 lab=nd3}
C {sky130_stdcells/nor3_1.sym} 1400 220 0 0 {name=XD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 180 0 0 {name=l46 lab=non_g}
C {lab_pin.sym} 1340 220 0 0 {name=l47 lab=nd4}
C {lab_pin.sym} 1340 260 0 0 {name=l48 lab=cvb}
C {lab_pin.sym} 1460 220 0 1 {name=l49 lab=damp}
T {damper on from the decision to the next gated NON, so it stays on while run is low} 1550 210 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1400 440 0 0 {name=XE1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 420 0 0 {name=l50 lab=runb}
C {lab_pin.sym} 1340 460 0 0 {name=l51 lab=damp}
C {lab_pin.sym} 1460 440 0 1 {name=l52 lab=en}
T {timer and delay bias only inside the active window} 1550 430 0 0 0.2 0.2 {}
C {capa.sym} 1400 660 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 1400 630 0 0 {name=l53 lab=non_g}
C {lab_pin.sym} 1400 690 0 0 {name=l54 lab=VSS}
T {wire load estimate} 1550 650 0 0 0.2 0.2 {}
C {capa.sym} 1400 880 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 1400 850 0 0 {name=l55 lab=noff}
C {lab_pin.sym} 1400 910 0 0 {name=l56 lab=VSS}
T {wire load estimate} 1550 870 0 0 0.2 0.2 {}
C {capa.sym} 1400 1100 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 1400 1070 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 1400 1130 0 0 {name=l58 lab=VSS}
T {wire load estimate, sense tap on the MP gate bus} 1550 1090 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=non}
C {ipin.sym} -400 40 0 0 {name=p2 lab=run}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pg}
C {ipin.sym} -400 120 0 0 {name=p4 lab=cmp_valid}
C {opin.sym} -400 160 0 0 {name=p5 lab=non_g}
C {opin.sym} -400 200 0 0 {name=p6 lab=noff}
C {opin.sym} -400 240 0 0 {name=p7 lab=pgok}
C {opin.sym} -400 280 0 0 {name=p8 lab=strobe}
C {opin.sym} -400 320 0 0 {name=p9 lab=clear}
C {opin.sym} -400 360 0 0 {name=p10 lab=damp}
C {opin.sym} -400 400 0 0 {name=p11 lab=en}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
T {Cycle timing glue: NON gating, strobe, clear, damper and enables} -400 -240 0 0 0.3 0.3 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1400 1320 0 0 {name=XN4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1320 0 0 {name=l59 lab=nd3}
C {lab_pin.sym} 1440 1320 0 1 {name=l60 lab=nd4}
C {sky130_stdcells/nor2_1.sym} 1400 1540 0 0 {name=XH1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1520 0 0 {name=l61 lab=non_g}
C {lab_pin.sym} 1340 1560 0 0 {name=l62 lab=holdb}
C {lab_pin.sym} 1460 1540 0 1 {name=l63 lab=hold}
C {sky130_stdcells/nor2_1.sym} 1400 1760 0 0 {name=XH2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1740 0 0 {name=l64 lab=runb}
C {lab_pin.sym} 1340 1780 0 0 {name=l65 lab=hold}
C {lab_pin.sym} 1460 1760 0 1 {name=l66 lab=holdb}
T {hold: set while run is low, cleared by the first NON} 1500 1530 0 0 0.2 0.2 {}
