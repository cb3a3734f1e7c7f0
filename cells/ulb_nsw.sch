v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {interlock NAND, minimum input load} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNA2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=s1}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=pgok}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 440 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=a}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 410 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VDD}
T {weak hvt pull-up, so that a rises about as late as noff does in ulb_seq} 150 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 660 0 0 {name=MPA2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l13 lab=a}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=pgok}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l17 lab=b}
C {lab_pin.sym} -20 880 0 0 {name=l18 lab=ad}
C {lab_pin.sym} 20 910 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l20 lab=VSS}
T {taper of about 5 per stage} 150 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=MR W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 410 0 1 {name=l141 lab=m}
C {lab_pin.sym} 1380 440 0 0 {name=l142 lab=a}
C {lab_pin.sym} 1420 470 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1420 440 0 1 {name=l144 lab=VSS}
T {discharges r through RD when a rises, as MSW starts the leg ramp on x in ulb_dly} 1550 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 660 0 0 {name=RD
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 630 0 1 {name=l145 lab=r}
C {lab_pin.sym} 1400 690 0 1 {name=l146 lab=m}
C {lab_pin.sym} 1380 660 0 0 {name=l147 lab=VSS}
T {about 30 kohm. With MC it sets the 150 mV dead time (0.73 ns from a to r at tt). It moves about 12% with the res corner, which the leg ramp does not} 1550 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 880 0 0 {name=MRP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 910 0 1 {name=l148 lab=r}
C {lab_pin.sym} 1380 880 0 0 {name=l149 lab=a}
C {lab_pin.sym} 1420 850 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 1420 880 0 1 {name=l151 lab=VDD}
T {precharge while MN is on} 1550 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MC W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 1380 1100 0 0 {name=l153 lab=r}
C {lab_pin.sym} 1420 1130 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1420 1100 0 1 {name=l155 lab=VSS}
T {gate capacitor, which moves less over the corners than MIM} 1550 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1400 1320 0 0 {name=XS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1300 0 0 {name=l156 lab=r}
C {lab_pin.sym} 1340 1340 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1460 1320 0 1 {name=l158 lab=s}
T {trip, latch and first driver gates of ulb_dly, so that these stages track the pFET path} 1550 1310 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1400 1540 0 0 {name=XQ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1520 0 0 {name=l159 lab=s}
C {lab_pin.sym} 1340 1560 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 1460 1540 0 1 {name=l161 lab=qb}
C {sky130_stdcells/inv_2.sym} 1400 1760 0 0 {name=XO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1760 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 1440 1760 0 1 {name=l163 lab=ad}
C {sky130_stdcells/nor2_1.sym} 1400 1980 0 0 {name=XLQ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 1960 0 0 {name=l164 lab=qb}
C {lab_pin.sym} 1340 2000 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1460 1980 0 1 {name=l166 lab=qload}
T {loads on qb and ad as the latch and the timer put on qb and pon in ulb_dly} 1550 1970 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 2200 0 0 {name=XLA1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 2200 0 0 {name=l167 lab=ad}
C {lab_pin.sym} 1440 2200 0 1 {name=l168 lab=aload1}
C {sky130_stdcells/nand2_1.sym} 1400 2420 0 0 {name=XLA2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 2400 0 0 {name=l169 lab=ad}
C {lab_pin.sym} 1340 2440 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 1460 2420 0 1 {name=l171 lab=aload2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1100 0 0 {name=MP1 W=7 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l21 lab=b}
C {lab_pin.sym} -20 1100 0 0 {name=l22 lab=ad}
C {lab_pin.sym} 20 1070 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l24 lab=VDD}
T {hvt because pfet_01v8 at L 0.15 leaks 0.18 uA here at ff_hot. Only the MN turn-on edge slows} 150 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MN2 W=14 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l25 lab=c}
C {lab_pin.sym} -20 1320 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 1350 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1540 0 0 {name=MP2 W=48 L=0.15 nf=6 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l29 lab=c}
C {lab_pin.sym} -20 1540 0 0 {name=l30 lab=b}
C {lab_pin.sym} 20 1510 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 1540 0 1 {name=l32 lab=VDD}
T {hvt like the p1 pull-up in ulb_psw, whose edge this one tracks. W 48 drives like a plain W 34} 150 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MN3 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l33 lab=ng}
C {lab_pin.sym} -20 1760 0 0 {name=l34 lab=c}
C {lab_pin.sym} 20 1790 0 1 {name=l35 lab=PGND}
C {lab_pin.sym} 20 1760 0 1 {name=l36 lab=VSS}
T {last stage pulls to PGND so the gate sees its own source} 150 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1980 0 0 {name=MP3 W=160 L=0.15 nf=32 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l37 lab=ng}
C {lab_pin.sym} -20 1980 0 0 {name=l38 lab=c}
C {lab_pin.sym} 20 1950 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 20 1980 0 1 {name=l40 lab=VDD}
T {hvt pull-up keeps the off driver leakage low} 150 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN W=2400 L=0.15 nf=480 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l41 lab=LX}
C {lab_pin.sym} 680 0 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 720 30 0 1 {name=l43 lab=PGND}
C {lab_pin.sym} 720 0 0 1 {name=l44 lab=VSS}
T {2.4 mm for about 0.35 ohm at 1.6 V, 5 um fingers} 850 -10 0 0 0.2 0.2 {}
C {capa.sym} 700 220 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 700 190 0 0 {name=l45 lab=c}
C {lab_pin.sym} 700 250 0 0 {name=l46 lab=VSS}
T {wire load estimate, driver to MN gate fingers} 850 210 0 0 0.2 0.2 {}
C {capa.sym} 700 440 0 0 {name=Cw2 value=100f m=1}
C {lab_pin.sym} 700 410 0 0 {name=l47 lab=ng}
C {lab_pin.sym} 700 470 0 0 {name=l48 lab=VSS}
T {wire load estimate, gate bus across the MN array} 850 430 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pgok}
C {opin.sym} -400 80 0 0 {name=p3 lab=ng}
C {iopin.sym} -400 120 0 0 {name=p4 lab=LX}
C {iopin.sym} -400 160 0 0 {name=p5 lab=PGND}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {Power nFET MN and its tapered driver, gated by the pFET-off sense} -400 -240 0 0 0.3 0.3 {}
