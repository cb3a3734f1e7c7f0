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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {core mirror, long L for low VDD pull} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP2
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {core diode, 50 nA} 430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1
W=2
L=2
nf=1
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
T {core diode, weak inversion} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MN2
W=8
L=2
nf=4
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
T {4 units, lvt: dVth plus PTAT over R} 1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 0 0 0 {name=R1
L=1400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l17 lab=s2}
C {lab_pin.sym} 1440 30 0 1 {name=l18 lab=r1}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=VSS}
T {core R, 2 x 1400 um} 1510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R2
L=1400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l20 lab=r1}
C {lab_pin.sym} 1800 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MPD
W=4
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=ibd}
C {lab_pin.sym} -20 240 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 240 0 1 {name=l26 lab=VDD}
T {ibd = 2 x core} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=MNT
W=4
L=2
nf=2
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
T {ibt = 2 x core} 430 280 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MPS
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l41 lab=st}
C {lab_pin.sym} 1780 240 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1820 210 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1820 240 0 1 {name=l44 lab=VDD}
T {running flag, core copy} 1870 280 0 0 0.2 0.2 {}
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
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l52 lab=pg}
C {lab_pin.sym} 700 480 0 0 {name=l53 lab=kick}
C {lab_pin.sym} 740 510 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 740 480 0 1 {name=l55 lab=VSS}
T {kick, L=1 limits the surge} 790 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 480 0 0 {name=MPR
W=2
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l56 lab=det}
C {lab_pin.sym} 1060 480 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 1100 450 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1100 480 0 1 {name=l59 lab=VDD}
T {0.8 x core, beats the replica above about 60% of final} 1150 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 480 0 0 {name=MNR
W=4
L=2
nf=2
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
L=1540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 450 0 1 {name=l64 lab=sr}
C {lab_pin.sym} 1800 510 0 1 {name=l65 lab=r3}
C {lab_pin.sym} 1780 480 0 0 {name=l66 lab=VSS}
T {replica R, 4 x 1540 um} 1870 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 720 0 0 {name=R4
L=1540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l67 lab=r3}
C {lab_pin.sym} 0 750 0 1 {name=l68 lab=r4}
C {lab_pin.sym} -20 720 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 720 0 0 {name=R5
L=1540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 690 0 1 {name=l70 lab=r4}
C {lab_pin.sym} 360 750 0 1 {name=l71 lab=r5}
C {lab_pin.sym} 340 720 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 720 0 0 {name=R6
L=1540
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
L=1540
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
C {sky130_fd_pr/pfet_01v8.sym} 720 1440 0 0 {name=MPQ
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l104a lab=lag}
C {lab_pin.sym} 700 1440 0 0 {name=l104b lab=pg}
C {lab_pin.sym} 740 1410 0 1 {name=l104c lab=qs}
C {lab_pin.sym} 740 1440 0 1 {name=l104d lab=VDD}
T {core copy} 790 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1440 0 0 {name=MNQ
W=4
L=2
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 360 1680 0 0 {name=MPQS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 1710 0 1 {name=l109a lab=qs}
C {lab_pin.sym} 340 1680 0 0 {name=l109b lab=filt}
C {lab_pin.sym} 380 1650 0 1 {name=l109c lab=VDD}
C {lab_pin.sym} 380 1680 0 1 {name=l109d lab=VDD}
T {lag check draws no current once ready is up} 430 1720 0 0 0.2 0.2 {}
