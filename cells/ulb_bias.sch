v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulb_bias  nanoamp bias with start-up and ready} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {opin.sym} -300 40 0 0 {name=p2 lab=ready}
C {opin.sym} -300 80 0 0 {name=p3 lab=ibd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ibt}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1
W=6
L=2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {core diode, weak inversion, 3 units of 2 um for matching} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MN2
W=24
L=2
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=s2}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {12 units, lvt: dVth plus PTAT over R} 1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 0 0 0 {name=R1
L=1300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l17 lab=s2}
C {lab_pin.sym} 1440 30 0 1 {name=l18 lab=r1}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=VSS}
T {core R, 2 x 1300 um} 1510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R2
L=1300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l20 lab=r1}
C {lab_pin.sym} 1800 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=MNT
W=11.88
L=2
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l27 lab=ibt}
C {lab_pin.sym} 340 240 0 0 {name=l28 lab=n1}
C {lab_pin.sym} 380 270 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 380 240 0 1 {name=l30 lab=VSS}
T {ibt = 2 x core, 1.98 um fingers hold the first cut centre} 430 280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 240 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 680 240 0 0 {name=l31 lab=en}
C {lab_pin.sym} 760 240 0 1 {name=l32 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 1080 240 0 0 {name=MPE
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 1060 240 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1100 210 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1100 240 0 1 {name=l36 lab=VDD}
T {off: pg to VDD} 1150 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=MNE
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 1420 240 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1460 270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1460 240 0 1 {name=l40 lab=VSS}
T {off: n1 to VSS} 1510 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l45 lab=st}
C {lab_pin.sym} -20 480 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 20 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l48 lab=VSS}
C {sky130_stdcells/nor2_1.sym} 360 480 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 460 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 300 500 0 0 {name=l50 lab=st}
C {lab_pin.sym} 420 480 0 1 {name=l51 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MNK
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l52 lab=pg}
C {lab_pin.sym} 700 480 0 0 {name=l53 lab=kick}
C {lab_pin.sym} 740 510 0 1 {name=l54 lab=n1}
C {lab_pin.sym} 740 480 0 1 {name=l55 lab=VSS}
T {kick ties pg to n1, so the core starts near its final current} 790 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 480 0 0 {name=MNR
W=12
L=2
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l60 lab=det}
C {lab_pin.sym} 1420 480 0 0 {name=l61 lab=n1}
C {lab_pin.sym} 1460 510 0 1 {name=l62 lab=sr}
C {lab_pin.sym} 1460 480 0 1 {name=l63 lab=VSS}
T {replica of MN2 at half size, extra R sets trip} 1510 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 480 0 0 {name=R3
L=1430
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 450 0 1 {name=l64 lab=sr}
C {lab_pin.sym} 1800 510 0 1 {name=l65 lab=r3}
C {lab_pin.sym} 1780 480 0 0 {name=l66 lab=VSS}
T {replica R, 4 x 1430 um, scaled with the core R} 1870 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 720 0 0 {name=R4
L=1430
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l67 lab=r3}
C {lab_pin.sym} 0 750 0 1 {name=l68 lab=r4}
C {lab_pin.sym} -20 720 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 720 0 0 {name=R5
L=1430
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 690 0 1 {name=l70 lab=r4}
C {lab_pin.sym} 360 750 0 1 {name=l71 lab=r5}
C {lab_pin.sym} 340 720 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 720 0 0 {name=R6
L=1430
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 690 0 1 {name=l73 lab=r5}
C {lab_pin.sym} 720 750 0 1 {name=l74 lab=r6}
C {lab_pin.sym} 700 720 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 720 0 0 {name=MNRR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l76 lab=det}
C {lab_pin.sym} 1060 720 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 1100 750 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1100 720 0 1 {name=l79 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1440 720 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1400 720 0 0 {name=l80 lab=det}
C {lab_pin.sym} 1480 720 0 1 {name=l81 lab=detb}
C {sky130_stdcells/nor2_1.sym} 1800 720 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 700 0 0 {name=l82 lab=filtb}
C {lab_pin.sym} 1740 740 0 0 {name=l83 lab=enb}
C {lab_pin.sym} 1860 720 0 1 {name=l84 lab=ready}
C {capa.sym} 0 960 0 0 {name=C1
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 0 930 0 1 {name=l85 lab=pg}
C {lab_pin.sym} 0 990 0 1 {name=l86 lab=VSS}
T {est. wire on pg} 70 1000 0 0 0.2 0.2 {}
C {capa.sym} 360 960 0 0 {name=C2
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 360 930 0 1 {name=l87 lab=n1}
C {lab_pin.sym} 360 990 0 1 {name=l88 lab=VSS}
T {est. wire on n1} 430 1000 0 0 0.2 0.2 {}
C {capa.sym} 720 960 0 0 {name=C3
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 720 930 0 1 {name=l89 lab=det}
C {lab_pin.sym} 720 990 0 1 {name=l90 lab=VSS}
T {est. wire on det} 790 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 960 0 0 {name=R7
L=1430
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 930 0 1 {name=l91a lab=r6}
C {lab_pin.sym} 1080 990 0 1 {name=l91b lab=VSS}
C {lab_pin.sym} 1060 960 0 0 {name=l91c lab=VSS}
T {hysteresis unit, in circuit once ready is up} 1150 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 960 0 0 {name=MNH
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l92a lab=r6}
C {lab_pin.sym} 1420 960 0 0 {name=l92b lab=filtb}
C {lab_pin.sym} 1460 990 0 1 {name=l92c lab=VSS}
C {lab_pin.sym} 1460 960 0 1 {name=l92d lab=VSS}
T {shorts R7 until ready} 1510 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MPF
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l93a lab=fr}
C {lab_pin.sym} 1780 960 0 0 {name=l93b lab=gob}
C {lab_pin.sym} 1820 930 0 1 {name=l93c lab=VDD}
C {lab_pin.sym} 1820 960 0 1 {name=l93d lab=VDD}
T {filter charge, through RF1 to RF3} 1870 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=RF1
L=1540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l94a lab=fr}
C {lab_pin.sym} 0 1230 0 1 {name=l94b lab=f1}
C {lab_pin.sym} -20 1200 0 0 {name=l94c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1200 0 0 {name=RF2
L=1540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 1170 0 1 {name=l95a lab=f1}
C {lab_pin.sym} 360 1230 0 1 {name=l95b lab=f2}
C {lab_pin.sym} 340 1200 0 0 {name=l95c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1200 0 0 {name=RF3
L=1540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1170 0 1 {name=l96a lab=f2}
C {lab_pin.sym} 720 1230 0 1 {name=l96b lab=filt}
C {lab_pin.sym} 700 1200 0 0 {name=l96c lab=VSS}
T {filter R, 3 x 1540 um} 790 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=MNF
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l97a lab=filt}
C {lab_pin.sym} 1060 1200 0 0 {name=l97b lab=gob}
C {lab_pin.sym} 1100 1230 0 1 {name=l97c lab=VSS}
C {lab_pin.sym} 1100 1200 0 1 {name=l97d lab=VSS}
T {fast discharge, any low det restarts the delay} 1150 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1200 0 0 {name=CF model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 1 {name=l98a lab=filt}
C {lab_pin.sym} 1440 1230 0 1 {name=l98b lab=VSS}
T {about 1.3 pF, RC of about 5 us outlasts the start-up surge} 1510 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 1200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 1200 0 0 {name=l99a lab=filt}
C {lab_pin.sym} 1840 1200 0 1 {name=l99b lab=filtb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNDO
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l102a lab=ibd}
C {lab_pin.sym} -20 1440 0 0 {name=l102b lab=enb}
C {lab_pin.sym} 20 1470 0 1 {name=l102c lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l102d lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1440 0 0 {name=MNTO
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 1410 0 1 {name=l103a lab=ibt}
C {lab_pin.sym} 340 1440 0 0 {name=l103b lab=enb}
C {lab_pin.sym} 380 1470 0 1 {name=l103c lab=VSS}
C {lab_pin.sym} 380 1440 0 1 {name=l103d lab=VSS}
T {off: outputs to VSS, the loads would leave them floating} 70 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1440 0 0 {name=MNQ
W=12
L=2
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 1 {name=l105a lab=lag}
C {lab_pin.sym} 1060 1440 0 0 {name=l105b lab=n1}
C {lab_pin.sym} 1100 1470 0 1 {name=l105c lab=VSS}
C {lab_pin.sym} 1100 1440 0 1 {name=l105d lab=VSS}
T {2 x MN1, lag is high while n1 trails pg} 1150 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1440 0 0 {name=MNQR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 1 {name=l106a lab=lag}
C {lab_pin.sym} 1420 1440 0 0 {name=l106b lab=enb}
C {lab_pin.sym} 1460 1470 0 1 {name=l106c lab=VSS}
C {lab_pin.sym} 1460 1440 0 1 {name=l106d lab=VSS}
T {off: lag to VSS} 1510 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1800 1440 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 1420 0 0 {name=l107a lab=detb}
C {lab_pin.sym} 1740 1460 0 0 {name=l107b lab=lag}
C {lab_pin.sym} 1860 1440 0 1 {name=l107c lab=gob}
T {filter charges only while det is high and lag is low} 1870 1480 0 0 0.2 0.2 {}
C {capa.sym} 0 1680 0 0 {name=C4
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 0 1650 0 1 {name=l108a lab=lag}
C {lab_pin.sym} 0 1710 0 1 {name=l108b lab=VSS}
T {est. wire on lag} 70 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MP1_1
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=ls1 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=ls2 lab=pg}
C {lab_pin.sym} 20 1950 0 1 {name=ls3 lab=mp1_1}
C {lab_pin.sym} 20 1920 0 1 {name=ls4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1920 0 0 {name=MP1_2
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 1890 0 1 {name=ls5 lab=mp1_1}
C {lab_pin.sym} 340 1920 0 0 {name=ls6 lab=pg}
C {lab_pin.sym} 380 1950 0 1 {name=ls7 lab=mp1_2}
C {lab_pin.sym} 380 1920 0 1 {name=ls8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MP1_3
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 1890 0 1 {name=ls9 lab=mp1_2}
C {lab_pin.sym} 700 1920 0 0 {name=ls10 lab=pg}
C {lab_pin.sym} 740 1950 0 1 {name=ls11 lab=mp1_3}
C {lab_pin.sym} 740 1920 0 1 {name=ls12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1920 0 0 {name=MP1_4
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 1890 0 1 {name=ls13 lab=mp1_3}
C {lab_pin.sym} 1060 1920 0 0 {name=ls14 lab=pg}
C {lab_pin.sym} 1100 1950 0 1 {name=ls15 lab=n1}
C {lab_pin.sym} 1100 1920 0 1 {name=ls16 lab=VDD}
T {core mirror, 4 units W 0.42 L 7.5 in series, strong inversion for matching} 1150 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MP2_1
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=ls17 lab=VDD}
C {lab_pin.sym} -20 2160 0 0 {name=ls18 lab=pg}
C {lab_pin.sym} 20 2190 0 1 {name=ls19 lab=mp2_1}
C {lab_pin.sym} 20 2160 0 1 {name=ls20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 2160 0 0 {name=MP2_2
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 2130 0 1 {name=ls21 lab=mp2_1}
C {lab_pin.sym} 340 2160 0 0 {name=ls22 lab=pg}
C {lab_pin.sym} 380 2190 0 1 {name=ls23 lab=mp2_2}
C {lab_pin.sym} 380 2160 0 1 {name=ls24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 2160 0 0 {name=MP2_3
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 2130 0 1 {name=ls25 lab=mp2_2}
C {lab_pin.sym} 700 2160 0 0 {name=ls26 lab=pg}
C {lab_pin.sym} 740 2190 0 1 {name=ls27 lab=mp2_3}
C {lab_pin.sym} 740 2160 0 1 {name=ls28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2160 0 0 {name=MP2_4
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 2130 0 1 {name=ls29 lab=mp2_3}
C {lab_pin.sym} 1060 2160 0 0 {name=ls30 lab=pg}
C {lab_pin.sym} 1100 2190 0 1 {name=ls31 lab=pg}
C {lab_pin.sym} 1100 2160 0 1 {name=ls32 lab=VDD}
T {core diode, 50 nA, same units} 1150 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPD_1
W=0.84
L=7.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=ls33 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=ls34 lab=pg}
C {lab_pin.sym} 20 2430 0 1 {name=ls35 lab=mpd_1}
C {lab_pin.sym} 20 2400 0 1 {name=ls36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 2400 0 0 {name=MPD_2
W=0.84
L=7.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 2370 0 1 {name=ls37 lab=mpd_1}
C {lab_pin.sym} 340 2400 0 0 {name=ls38 lab=pg}
C {lab_pin.sym} 380 2430 0 1 {name=ls39 lab=mpd_2}
C {lab_pin.sym} 380 2400 0 1 {name=ls40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 2400 0 0 {name=MPD_3
W=0.84
L=7.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=ls41 lab=mpd_2}
C {lab_pin.sym} 700 2400 0 0 {name=ls42 lab=pg}
C {lab_pin.sym} 740 2430 0 1 {name=ls43 lab=mpd_3}
C {lab_pin.sym} 740 2400 0 1 {name=ls44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2400 0 0 {name=MPD_4
W=0.84
L=7.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 1 {name=ls45 lab=mpd_3}
C {lab_pin.sym} 1060 2400 0 0 {name=ls46 lab=pg}
C {lab_pin.sym} 1100 2430 0 1 {name=ls47 lab=ibd}
C {lab_pin.sym} 1100 2400 0 1 {name=ls48 lab=VDD}
T {ibd = 2 x core, two units in parallel} 1150 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MPS_1
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=ls49 lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=ls50 lab=pg}
C {lab_pin.sym} 20 2670 0 1 {name=ls51 lab=mps_1}
C {lab_pin.sym} 20 2640 0 1 {name=ls52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 2640 0 0 {name=MPS_2
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 2610 0 1 {name=ls53 lab=mps_1}
C {lab_pin.sym} 340 2640 0 0 {name=ls54 lab=pg}
C {lab_pin.sym} 380 2670 0 1 {name=ls55 lab=st}
C {lab_pin.sym} 380 2640 0 1 {name=ls56 lab=VDD}
T {running flag, two units end the kick early} 430 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MPR_1
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=ls57 lab=VDD}
C {lab_pin.sym} -20 2880 0 0 {name=ls58 lab=pg}
C {lab_pin.sym} 20 2910 0 1 {name=ls59 lab=mpr_1}
C {lab_pin.sym} 20 2880 0 1 {name=ls60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 2880 0 0 {name=MPR_2
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 2850 0 1 {name=ls61 lab=mpr_1}
C {lab_pin.sym} 340 2880 0 0 {name=ls62 lab=pg}
C {lab_pin.sym} 380 2910 0 1 {name=ls63 lab=mpr_2}
C {lab_pin.sym} 380 2880 0 1 {name=ls64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 2880 0 0 {name=MPR_3
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 2850 0 1 {name=ls65 lab=mpr_2}
C {lab_pin.sym} 700 2880 0 0 {name=ls66 lab=pg}
C {lab_pin.sym} 740 2910 0 1 {name=ls67 lab=mpr_3}
C {lab_pin.sym} 740 2880 0 1 {name=ls68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2880 0 0 {name=MPR_4
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 2850 0 1 {name=ls69 lab=mpr_3}
C {lab_pin.sym} 1060 2880 0 0 {name=ls70 lab=pg}
C {lab_pin.sym} 1100 2910 0 1 {name=ls71 lab=mpr_4}
C {lab_pin.sym} 1100 2880 0 1 {name=ls72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2880 0 0 {name=MPR_5
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 2850 0 1 {name=ls73 lab=mpr_4}
C {lab_pin.sym} 1420 2880 0 0 {name=ls74 lab=pg}
C {lab_pin.sym} 1460 2910 0 1 {name=ls75 lab=det}
C {lab_pin.sym} 1460 2880 0 1 {name=ls76 lab=VDD}
T {0.8 x core, five units} 1510 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MPQ_1
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=ls77 lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=ls78 lab=qg}
C {lab_pin.sym} 20 3150 0 1 {name=ls79 lab=mpq_1}
C {lab_pin.sym} 20 3120 0 1 {name=ls80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 3120 0 0 {name=MPQ_2
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 3090 0 1 {name=ls81 lab=mpq_1}
C {lab_pin.sym} 340 3120 0 0 {name=ls82 lab=qg}
C {lab_pin.sym} 380 3150 0 1 {name=ls83 lab=mpq_2}
C {lab_pin.sym} 380 3120 0 1 {name=ls84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 3120 0 0 {name=MPQ_3
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 3090 0 1 {name=ls85 lab=mpq_2}
C {lab_pin.sym} 700 3120 0 0 {name=ls86 lab=qg}
C {lab_pin.sym} 740 3150 0 1 {name=ls87 lab=mpq_3}
C {lab_pin.sym} 740 3120 0 1 {name=ls88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3120 0 0 {name=MPQ_4
W=0.42
L=7.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 3090 0 1 {name=ls89 lab=mpq_3}
C {lab_pin.sym} 1060 3120 0 0 {name=ls90 lab=qg}
C {lab_pin.sym} 1100 3150 0 1 {name=ls91 lab=lag}
C {lab_pin.sym} 1100 3120 0 1 {name=ls92 lab=VDD}
T {core copy, its gate is parked at VDD once ready is up} 1150 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3360 0 0 {name=MNQG
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=ls93 lab=qg}
C {lab_pin.sym} -20 3360 0 0 {name=ls94 lab=filtb}
C {lab_pin.sym} 20 3390 0 1 {name=ls95 lab=pg}
C {lab_pin.sym} 20 3360 0 1 {name=ls96 lab=VSS}
T {connects the lag copy to pg until ready} 70 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 3360 0 0 {name=MPQU
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 3330 0 1 {name=ls97 lab=VDD}
C {lab_pin.sym} 340 3360 0 0 {name=ls98 lab=filtb}
C {lab_pin.sym} 380 3390 0 1 {name=ls99 lab=qg}
C {lab_pin.sym} 380 3360 0 1 {name=ls100 lab=VDD}
T {weak, so pg is not pulled up while MNQG opens} 430 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 3360 0 0 {name=MPQE
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 3330 0 1 {name=ls101 lab=VDD}
C {lab_pin.sym} 700 3360 0 0 {name=ls102 lab=en}
C {lab_pin.sym} 740 3390 0 1 {name=ls103 lab=qg}
C {lab_pin.sym} 740 3360 0 1 {name=ls104 lab=VDD}
T {off: qg to VDD} 790 3400 0 0 0.2 0.2 {}
