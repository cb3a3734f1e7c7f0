v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MB2[2:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=b3}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {three units, 24 times ib, inside the active window only. Few units, because each start of the window kicks ib through their channel charge and ib recovers slowly on 100 nA} 150 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MB3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=b2}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=b3}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
T {enable on the drain side, so that the source of MB2 never moves} 150 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MB4[1:0] W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l13 lab=b2}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=b2}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=VDD}
T {fold, long for a low gm/I, still in saturation with the leg diode at 1.6 V, ss_cold} 150 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MB5[3:0] W=4.4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l17 lab=vb}
C {lab_pin.sym} -20 880 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 20 850 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l20 lab=VDD}
T {2.2 times MB4, about 6.1 uA into the leg diode at tt. The extra 0.4 um of width sets the 20 mV delay with four M0 units} 150 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MB6U[1:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l21 lab=vb}
C {lab_pin.sym} -20 1100 0 0 {name=l22 lab=vb}
C {lab_pin.sym} 20 1130 0 1 {name=l23 lab=vbm}
C {lab_pin.sym} 20 1100 0 1 {name=l24 lab=VSS}
T {leg diode, four units of the leg row, two in series and two in parallel. It has the current density of one unit and four times the area, which halves its share of the M0 mismatch} 150 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1760 0 0 {name=MB6L[1:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1730 0 1 {name=l256 lab=vbm}
C {lab_pin.sym} 3480 1760 0 0 {name=l257 lab=vb}
C {lab_pin.sym} 3520 1790 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 3520 1760 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 0 1350 0 0 {name=l26 lab=VSS}
T {holds vb against the kick of the leg sources} 150 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1540 0 0 {name=MPRE W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l27 lab=x}
C {lab_pin.sym} -20 1540 0 0 {name=l28 lab=noffd}
C {lab_pin.sym} 20 1510 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 1540 0 1 {name=l30 lab=VDD}
T {precharge while MN is on. It turns off two gate delays after noff and is wide, so that it supplies the charge that the legs draw from x as w falls. High threshold, because it holds off VDD across x through every idle period.} 150 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MC0[3:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l31 lab=x}
C {lab_pin.sym} -20 1760 0 0 {name=l32 lab=vb}
C {lab_pin.sym} 20 1790 0 1 {name=l33 lab=w}
C {lab_pin.sym} 20 1760 0 1 {name=l34 lab=VSS}
T {M0, four units, always on, longest delay for 20 mV. Half the first count, so that the 20 mV dead time stays late enough once MN turns off later. The unit is long and narrow: the area sets the match to MB6, the width the load on x, and L the channel charge that each leg dumps on x at the start.} 150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MC1[3:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l35 lab=x}
C {lab_pin.sym} -20 1980 0 0 {name=l36 lab=vb}
C {lab_pin.sym} 20 2010 0 1 {name=l37 lab=y1}
C {lab_pin.sym} 20 1980 0 1 {name=l38 lab=VSS}
T {seven legs of four units each} 150 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MC2[3:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l39 lab=x}
C {lab_pin.sym} 680 0 0 0 {name=l40 lab=vb}
C {lab_pin.sym} 720 30 0 1 {name=l41 lab=y2}
C {lab_pin.sym} 720 0 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MC3[3:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l43 lab=x}
C {lab_pin.sym} 680 220 0 0 {name=l44 lab=vb}
C {lab_pin.sym} 720 250 0 1 {name=l45 lab=y3}
C {lab_pin.sym} 720 220 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=MC4[3:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l47 lab=x}
C {lab_pin.sym} 680 440 0 0 {name=l48 lab=vb}
C {lab_pin.sym} 720 470 0 1 {name=l49 lab=y4}
C {lab_pin.sym} 720 440 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 660 0 0 {name=MC5[3:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l51 lab=x}
C {lab_pin.sym} 680 660 0 0 {name=l52 lab=vb}
C {lab_pin.sym} 720 690 0 1 {name=l53 lab=y5}
C {lab_pin.sym} 720 660 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 880 0 0 {name=MC6[3:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l55 lab=x}
C {lab_pin.sym} 680 880 0 0 {name=l56 lab=vb}
C {lab_pin.sym} 720 910 0 1 {name=l57 lab=y6}
C {lab_pin.sym} 720 880 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=MC7[3:0] W=0.8 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l59 lab=x}
C {lab_pin.sym} 680 1100 0 0 {name=l60 lab=vb}
C {lab_pin.sym} 720 1130 0 1 {name=l61 lab=y7}
C {lab_pin.sym} 720 1100 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1320 0 0 {name=MS1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1290 0 1 {name=l63 lab=y1}
C {lab_pin.sym} 680 1320 0 0 {name=l64 lab=sw0}
C {lab_pin.sym} 720 1350 0 1 {name=l65 lab=w}
C {lab_pin.sym} 720 1320 0 1 {name=l66 lab=VSS}
T {leg switches, static within a cycle} 850 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1540 0 0 {name=MS2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1510 0 1 {name=l67 lab=y2}
C {lab_pin.sym} 680 1540 0 0 {name=l68 lab=sw1}
C {lab_pin.sym} 720 1570 0 1 {name=l69 lab=w}
C {lab_pin.sym} 720 1540 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1760 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l71 lab=y3}
C {lab_pin.sym} 680 1760 0 0 {name=l72 lab=sw2}
C {lab_pin.sym} 720 1790 0 1 {name=l73 lab=w}
C {lab_pin.sym} 720 1760 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1980 0 0 {name=MS4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1950 0 1 {name=l75 lab=y4}
C {lab_pin.sym} 680 1980 0 0 {name=l76 lab=sw3}
C {lab_pin.sym} 720 2010 0 1 {name=l77 lab=w}
C {lab_pin.sym} 720 1980 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MS5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l79 lab=y5}
C {lab_pin.sym} 1380 0 0 0 {name=l80 lab=sw4}
C {lab_pin.sym} 1420 30 0 1 {name=l81 lab=w}
C {lab_pin.sym} 1420 0 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MS6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l83 lab=y6}
C {lab_pin.sym} 1380 220 0 0 {name=l84 lab=sw5}
C {lab_pin.sym} 1420 250 0 1 {name=l85 lab=w}
C {lab_pin.sym} 1420 220 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MS7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 410 0 1 {name=l87 lab=y7}
C {lab_pin.sym} 1380 440 0 0 {name=l88 lab=sw6}
C {lab_pin.sym} 1420 470 0 1 {name=l89 lab=w}
C {lab_pin.sym} 1420 440 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 660 0 0 {name=MSW W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l91 lab=w}
C {lab_pin.sym} 1380 660 0 0 {name=l92 lab=noff}
C {lab_pin.sym} 1420 690 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1420 660 0 1 {name=l94 lab=VSS}
T {starts the delay at the same edge that turns MN off, below the sources so no charge is shared} 1550 650 0 0 0.2 0.2 {}
C {sky130_stdcells/or3_1.sym} 1400 880 0 0 {name=XL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 840 0 0 {name=l95 lab=rst}
C {lab_pin.sym} 1340 880 0 0 {name=l96 lab=toff}
C {lab_pin.sym} 1340 920 0 0 {name=l97 lab=done}
C {lab_pin.sym} 1460 880 0 1 {name=l98 lab=r}
T {reset-dominant on-latch} 1550 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 0 0 0 {name=MSR W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l240 lab=sm}
C {lab_pin.sym} 4180 0 0 0 {name=l241 lab=r}
C {lab_pin.sym} 4220 -30 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 4220 0 0 1 {name=l243 lab=VDD}
T {set gate from own devices, in place of a kit NOR whose high-threshold pull-up made the swing of x nearly independent of VDD. The x pair trips near 0.4 VDD at every corner and is long for matching. MSR is high threshold, because it is off whenever r holds the latch reset} 4350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 220 0 0 {name=MSX W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 250 0 1 {name=l244 lab=s}
C {lab_pin.sym} 4180 220 0 0 {name=l245 lab=x}
C {lab_pin.sym} 4220 190 0 1 {name=l246 lab=sm}
C {lab_pin.sym} 4220 220 0 1 {name=l247 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 440 0 0 {name=MNX W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 410 0 1 {name=l248 lab=s}
C {lab_pin.sym} 4180 440 0 0 {name=l249 lab=x}
C {lab_pin.sym} 4220 470 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 4220 440 0 1 {name=l251 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 660 0 0 {name=MNR W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 630 0 1 {name=l252 lab=s}
C {lab_pin.sym} 4180 660 0 0 {name=l253 lab=r}
C {lab_pin.sym} 4220 690 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 4220 660 0 1 {name=l255 lab=VSS}
C {sky130_stdcells/nor2_1.sym} 1400 1320 0 0 {name=XL3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1300 0 0 {name=l102 lab=s}
C {lab_pin.sym} 1340 1340 0 0 {name=l103 lab=pon_l}
C {lab_pin.sym} 1460 1320 0 1 {name=l104 lab=qb}
C {sky130_stdcells/nor2_1.sym} 1400 1540 0 0 {name=XL4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1520 0 0 {name=l105 lab=r}
C {lab_pin.sym} 1340 1560 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 1460 1540 0 1 {name=l107 lab=pon_l}
C {sky130_stdcells/nand2_1.sym} 1400 1760 0 0 {name=XR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1740 0 0 {name=l108 lab=noff}
C {lab_pin.sym} 1340 1780 0 0 {name=l109 lab=run}
C {lab_pin.sym} 1460 1760 0 1 {name=l110 lab=rst}
T {reset while NON is high or run is low} 1550 1750 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 1980 0 0 {name=XR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1980 0 0 {name=l111 lab=run}
C {lab_pin.sym} 1440 1980 0 1 {name=l112 lab=runb}
C {sky130_stdcells/inv_1.sym} 2100 0 0 0 {name=XR3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2060 0 0 0 {name=l113 lab=noff}
C {lab_pin.sym} 2140 0 0 1 {name=l114 lab=nong}
C {sky130_stdcells/or2_1.sym} 2100 220 0 0 {name=XR4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2040 200 0 0 {name=l115 lab=toff}
C {lab_pin.sym} 2040 240 0 0 {name=l116 lab=runb}
C {lab_pin.sym} 2160 220 0 1 {name=l117 lab=block}
T {a mid-cycle start of run must not set the latch} 2250 210 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2100 440 0 0 {name=XL5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2040 420 0 0 {name=l118 lab=nong}
C {lab_pin.sym} 2040 460 0 0 {name=l119 lab=doneb}
C {lab_pin.sym} 2160 440 0 1 {name=l120 lab=done}
T {one set per cycle, armed by the next NON} 2250 430 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2100 660 0 0 {name=XL6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2040 640 0 0 {name=l121 lab=block}
C {lab_pin.sym} 2040 680 0 0 {name=l122 lab=done}
C {lab_pin.sym} 2160 660 0 1 {name=l123 lab=doneb}
C {sky130_stdcells/inv_2.sym} 2100 880 0 0 {name=XD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2060 880 0 0 {name=l124 lab=qb}
C {lab_pin.sym} 2140 880 0 1 {name=l125 lab=pon}
C {sky130_stdcells/inv_4.sym} 2100 1100 0 0 {name=XD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2060 1100 0 0 {name=l126 lab=pon}
C {lab_pin.sym} 2140 1100 0 1 {name=l127 lab=pdrv}
T {first pFET driver stage} 2250 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MTP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l132 lab=b2}
C {lab_pin.sym} 2780 0 0 0 {name=l133 lab=en}
C {lab_pin.sym} 2820 -30 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l135 lab=VDD}
T {off-state ties, so that no bias node or gate floats while en is low} 2950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=MTB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 190 0 1 {name=l136 lab=vb}
C {lab_pin.sym} 2780 220 0 0 {name=l137 lab=enb}
C {lab_pin.sym} 2820 250 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 2820 220 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 440 0 0 {name=MTX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 410 0 1 {name=l140 lab=x}
C {lab_pin.sym} 2780 440 0 0 {name=l141 lab=enb}
C {lab_pin.sym} 2820 470 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2820 440 0 1 {name=l143 lab=VSS}
T {noffd is always high while en is low, so MTX never fights MPRE} 2950 430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2800 880 0 0 {name=XR5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2760 880 0 0 {name=l146 lab=nong}
C {lab_pin.sym} 2840 880 0 1 {name=l147 lab=noffd}
T {delayed noff for the precharge} 2950 870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2800 660 0 0 {name=XE1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2760 660 0 0 {name=l144 lab=en}
C {lab_pin.sym} 2840 660 0 1 {name=l145 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MB1A W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l200 lab=ib}
C {lab_pin.sym} 3480 0 0 0 {name=l201 lab=ib}
C {lab_pin.sym} 3520 30 0 1 {name=l202 lab=st1}
C {lab_pin.sym} 3520 0 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 220 0 0 {name=MB1B W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 190 0 1 {name=l204 lab=st1}
C {lab_pin.sym} 3480 220 0 0 {name=l205 lab=ib}
C {lab_pin.sym} 3520 250 0 1 {name=l206 lab=st2}
C {lab_pin.sym} 3520 220 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 440 0 0 {name=MB1C W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 410 0 1 {name=l208 lab=st2}
C {lab_pin.sym} 3480 440 0 0 {name=l209 lab=ib}
C {lab_pin.sym} 3520 470 0 1 {name=l210 lab=st3}
C {lab_pin.sym} 3520 440 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 660 0 0 {name=MB1D W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 630 0 1 {name=l212 lab=st3}
C {lab_pin.sym} 3480 660 0 0 {name=l213 lab=ib}
C {lab_pin.sym} 3520 690 0 1 {name=l214 lab=st4}
C {lab_pin.sym} 3520 660 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 880 0 0 {name=MB1E W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 850 0 1 {name=l216 lab=st4}
C {lab_pin.sym} 3480 880 0 0 {name=l217 lab=ib}
C {lab_pin.sym} 3520 910 0 1 {name=l218 lab=st5}
C {lab_pin.sym} 3520 880 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1100 0 0 {name=MB1F W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1070 0 1 {name=l220 lab=st5}
C {lab_pin.sym} 3480 1100 0 0 {name=l221 lab=ib}
C {lab_pin.sym} 3520 1130 0 1 {name=l222 lab=st6}
C {lab_pin.sym} 3520 1100 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1320 0 0 {name=MB1G W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1290 0 1 {name=l224 lab=st6}
C {lab_pin.sym} 3480 1320 0 0 {name=l225 lab=ib}
C {lab_pin.sym} 3520 1350 0 1 {name=l226 lab=st7}
C {lab_pin.sym} 3520 1320 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1540 0 0 {name=MB1H W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1510 0 1 {name=l228 lab=st7}
C {lab_pin.sym} 3480 1540 0 0 {name=l229 lab=ib}
C {lab_pin.sym} 3520 1570 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 3520 1540 0 1 {name=l231 lab=VSS}
T {input diode, eight MB2 units in series, for a low gm/I at 100 nA. The stack still raises the ratio by about 3 % from 0 to 70 C} 3650 -10 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=noff}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sw6}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sw5}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sw4}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sw3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sw2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sw1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sw0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=toff}
C {ipin.sym} -400 360 0 0 {name=p10 lab=run}
C {ipin.sym} -400 400 0 0 {name=p11 lab=en}
C {iopin.sym} -400 440 0 0 {name=p12 lab=ib}
C {opin.sym} -400 480 0 0 {name=p13 lab=pon}
C {opin.sym} -400 520 0 0 {name=p14 lab=pdrv}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VDD}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VSS}
T {Adaptive dead-time delay, pFET on-latch and first pFET driver stages} -400 -240 0 0 0.3 0.3 {}
