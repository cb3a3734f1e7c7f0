v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ulb_tmr  on-time timer} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=pon}
C {ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {ipin.sym} -300 80 0 0 {name=p3 lab=code5}
C {ipin.sym} -300 120 0 0 {name=p4 lab=code4}
C {ipin.sym} -300 160 0 0 {name=p5 lab=code3}
C {ipin.sym} -300 200 0 0 {name=p6 lab=code2}
C {ipin.sym} -300 240 0 0 {name=p7 lab=code1}
C {ipin.sym} -300 280 0 0 {name=p8 lab=code0}
C {iopin.sym} -300 320 0 0 {name=p9 lab=ib}
C {opin.sym} -300 360 0 0 {name=p10 lab=toff}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 440 0 0 {name=p12 lab=VSS}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=enb}
C {sky130_stdcells/inv_1.sym} 360 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 320 0 0 0 {name=l3 lab=pon}
C {lab_pin.sym} 400 0 0 1 {name=l4 lab=ponb}
C {sky130_stdcells/nand2_1.sym} 720 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 660 -20 0 0 {name=l5 lab=code0}
C {lab_pin.sym} 660 20 0 0 {name=l6 lab=en}
C {lab_pin.sym} 780 0 0 1 {name=l7 lab=selb0}
C {sky130_stdcells/nand2_1.sym} 1080 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020 -20 0 0 {name=l8 lab=code1}
C {lab_pin.sym} 1020 20 0 0 {name=l9 lab=en}
C {lab_pin.sym} 1140 0 0 1 {name=l10 lab=selb1}
C {sky130_stdcells/nand2_1.sym} 1440 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1380 -20 0 0 {name=l11 lab=code2}
C {lab_pin.sym} 1380 20 0 0 {name=l12 lab=en}
C {lab_pin.sym} 1500 0 0 1 {name=l13 lab=selb2}
C {sky130_stdcells/nand2_1.sym} 1800 0 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 -20 0 0 {name=l14 lab=code3}
C {lab_pin.sym} 1740 20 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1860 0 0 1 {name=l16 lab=selb3}
C {sky130_stdcells/nand2_1.sym} 0 240 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 220 0 0 {name=l17 lab=code4}
C {lab_pin.sym} -60 260 0 0 {name=l18 lab=en}
C {lab_pin.sym} 60 240 0 1 {name=l19 lab=selb4}
C {sky130_stdcells/nand2_1.sym} 360 240 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 220 0 0 {name=l20 lab=code5}
C {lab_pin.sym} 300 260 0 0 {name=l21 lab=en}
C {lab_pin.sym} 420 240 0 1 {name=l22 lab=selb5}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=MPB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l23 lab=vs0}
C {lab_pin.sym} 700 240 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 740 210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 740 240 0 1 {name=l26 lab=VDD}
T {off when en low} 790 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 240 0 0 {name=MPI
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l27 lab=ib}
C {lab_pin.sym} 1060 240 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 1100 210 0 1 {name=l29 lab=vs0}
C {lab_pin.sym} 1100 240 0 1 {name=l30 lab=VDD}
T {bias diode, 100 nA} 1150 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 240 0 0 {name=MPXS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l31 lab=ax}
C {lab_pin.sym} 1420 240 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 1460 210 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1460 240 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MPX
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l35 lab=nx}
C {lab_pin.sym} 1780 240 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 1820 210 0 1 {name=l37 lab=ax}
C {lab_pin.sym} 1820 240 0 1 {name=l38 lab=VDD}
T {about 40 nA} 1870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNX1
W=2
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l39 lab=nx}
C {lab_pin.sym} -20 480 0 0 {name=l40 lab=nx}
C {lab_pin.sym} 20 510 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l42 lab=VSS}
T {2:1 down to the unit domain} 70 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 480 0 0 {name=MNX2
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l43 lab=bp2}
C {lab_pin.sym} 340 480 0 0 {name=l44 lab=nx}
C {lab_pin.sym} 380 510 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 380 480 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=MPUS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l47 lab=au}
C {lab_pin.sym} 700 480 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 740 450 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 740 480 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 480 0 0 {name=MPU
W=1.68
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l51 lab=bp2}
C {lab_pin.sym} 1060 480 0 0 {name=l52 lab=bp2}
C {lab_pin.sym} 1100 450 0 1 {name=l53 lab=au}
C {lab_pin.sym} 1100 480 0 1 {name=l54 lab=VDD}
T {unit diode, 4 units, 10 nA each} 1150 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 480 0 0 {name=MPS0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 510 0 1 {name=l55 lab=ad0}
C {lab_pin.sym} 1420 480 0 0 {name=l56 lab=selb0}
C {lab_pin.sym} 1460 450 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1460 480 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MPD0
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l59 lab=th}
C {lab_pin.sym} 1780 480 0 0 {name=l60 lab=bp2}
C {lab_pin.sym} 1820 450 0 1 {name=l61 lab=ad0}
C {lab_pin.sym} 1820 480 0 1 {name=l62 lab=VDD}
T {DAC, 1 unit = 10 nA} 1870 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPS1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l63 lab=ad1}
C {lab_pin.sym} -20 720 0 0 {name=l64 lab=selb1}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 20 720 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 720 0 0 {name=MPD1
W=0.84
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 750 0 1 {name=l67 lab=th}
C {lab_pin.sym} 340 720 0 0 {name=l68 lab=bp2}
C {lab_pin.sym} 380 690 0 1 {name=l69 lab=ad1}
C {lab_pin.sym} 380 720 0 1 {name=l70 lab=VDD}
T {2 units} 430 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MPS2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l71 lab=ad2}
C {lab_pin.sym} 700 720 0 0 {name=l72 lab=selb2}
C {lab_pin.sym} 740 690 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 740 720 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 720 0 0 {name=MPD2
W=1.68
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 750 0 1 {name=l75 lab=th}
C {lab_pin.sym} 1060 720 0 0 {name=l76 lab=bp2}
C {lab_pin.sym} 1100 690 0 1 {name=l77 lab=ad2}
C {lab_pin.sym} 1100 720 0 1 {name=l78 lab=VDD}
T {4 units} 1150 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 720 0 0 {name=MPS3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l79 lab=ad3}
C {lab_pin.sym} 1420 720 0 0 {name=l80 lab=selb3}
C {lab_pin.sym} 1460 690 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1460 720 0 1 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MPD3
W=3.36
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l83 lab=th}
C {lab_pin.sym} 1780 720 0 0 {name=l84 lab=bp2}
C {lab_pin.sym} 1820 690 0 1 {name=l85 lab=ad3}
C {lab_pin.sym} 1820 720 0 1 {name=l86 lab=VDD}
T {8 units} 1870 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPS4
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l87 lab=ad4}
C {lab_pin.sym} -20 960 0 0 {name=l88 lab=selb4}
C {lab_pin.sym} 20 930 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 960 0 0 {name=MPD4
W=6.72
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l91 lab=th}
C {lab_pin.sym} 340 960 0 0 {name=l92 lab=bp2}
C {lab_pin.sym} 380 930 0 1 {name=l93 lab=ad4}
C {lab_pin.sym} 380 960 0 1 {name=l94 lab=VDD}
T {16 units} 430 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MPS5
W=3.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l95 lab=ad5}
C {lab_pin.sym} 700 960 0 0 {name=l96 lab=selb5}
C {lab_pin.sym} 740 930 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 740 960 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 960 0 0 {name=MPD5
W=13.44
L=1
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 990 0 1 {name=l99 lab=th}
C {lab_pin.sym} 1060 960 0 0 {name=l100 lab=bp2}
C {lab_pin.sym} 1100 930 0 1 {name=l101 lab=ad5}
C {lab_pin.sym} 1100 960 0 1 {name=l102 lab=VDD}
T {32 units} 1150 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 960 0 0 {name=MPPS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 990 0 1 {name=l103 lab=ap}
C {lab_pin.sym} 1420 960 0 0 {name=l104 lab=enb}
C {lab_pin.sym} 1460 930 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1460 960 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MPP
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l107 lab=th}
C {lab_pin.sym} 1780 960 0 0 {name=l108 lab=bp2}
C {lab_pin.sym} 1820 930 0 1 {name=l109 lab=ap}
C {lab_pin.sym} 1820 960 0 1 {name=l110 lab=VDD}
T {pedestal, about half a unit} 1870 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=R1
L=475
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l111 lab=th}
C {lab_pin.sym} 0 1230 0 1 {name=l112 lab=rt}
C {lab_pin.sym} -20 1200 0 0 {name=l113 lab=VSS}
T {threshold R, about 1 Mohm} 70 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1200 0 0 {name=R2
L=475
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 1170 0 1 {name=l114 lab=rt}
C {lab_pin.sym} 360 1230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 340 1200 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1200 0 0 {name=C3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l117 lab=th}
C {lab_pin.sym} 720 1230 0 1 {name=l118 lab=VSS}
T {holds th against pair kickback} 790 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=MPRS
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 1 {name=l119 lab=ar}
C {lab_pin.sym} 1060 1200 0 0 {name=l120 lab=enb}
C {lab_pin.sym} 1100 1170 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1100 1200 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=MPR
W=11.76
L=1
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 1 {name=l123 lab=ramp}
C {lab_pin.sym} 1420 1200 0 0 {name=l124 lab=bp2}
C {lab_pin.sym} 1460 1170 0 1 {name=l125 lab=ar}
C {lab_pin.sym} 1460 1200 0 1 {name=l126 lab=VDD}
T {ramp source, 28 units} 1510 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l127 lab=ramp}
C {lab_pin.sym} 1800 1230 0 1 {name=l128 lab=VSS}
T {ramp C, about 55 fF with parasitics} 1870 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNRS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l129 lab=ramp}
C {lab_pin.sym} -20 1440 0 0 {name=l130 lab=ponb}
C {lab_pin.sym} 20 1470 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l132 lab=VSS}
T {ramp held at 0} 70 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1440 0 0 {name=MPTS
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 1470 0 1 {name=l133 lab=at}
C {lab_pin.sym} 340 1440 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 380 1410 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 380 1440 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1440 0 0 {name=MPT
W=1.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l137 lab=tail}
C {lab_pin.sym} 700 1440 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 740 1410 0 1 {name=l139 lab=at}
C {lab_pin.sym} 740 1440 0 1 {name=l140 lab=VDD}
T {standby tail, 150 nA} 790 1480 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1080 1440 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1020 1420 0 0 {name=l141 lab=pon}
C {lab_pin.sym} 1020 1460 0 0 {name=l142 lab=en}
C {lab_pin.sym} 1140 1440 0 1 {name=l143 lab=ponenb}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1440 0 0 {name=MPTB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 1 {name=l144 lab=atb}
C {lab_pin.sym} 1420 1440 0 0 {name=l145 lab=ponenb}
C {lab_pin.sym} 1460 1410 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1460 1440 0 1 {name=l147 lab=VDD}
T {tail boost switch} 1510 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1440 0 0 {name=R5
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1410 0 1 {name=l148 lab=atb}
C {lab_pin.sym} 1800 1470 0 1 {name=l149 lab=tail}
C {lab_pin.sym} 1780 1440 0 0 {name=l150 lab=VSS}
T {boost R, about 4 uA while pon; a mirror here kicked ib} 1870 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPA
W=2
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l151 lab=da}
C {lab_pin.sym} -20 1680 0 0 {name=l152 lab=ramp}
C {lab_pin.sym} 20 1650 0 1 {name=l153 lab=tail}
C {lab_pin.sym} 20 1680 0 1 {name=l154 lab=tail}
T {PMOS pair, the ramp starts at 0 V} 70 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1680 0 0 {name=MPBB
W=2
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 1710 0 1 {name=l155 lab=o1}
C {lab_pin.sym} 340 1680 0 0 {name=l156 lab=th}
C {lab_pin.sym} 380 1650 0 1 {name=l157 lab=tail}
C {lab_pin.sym} 380 1680 0 1 {name=l158 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 720 1680 0 0 {name=MNA
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l159 lab=da}
C {lab_pin.sym} 700 1680 0 0 {name=l160 lab=da}
C {lab_pin.sym} 740 1710 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 740 1680 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1680 0 0 {name=MNB
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1100 1650 0 1 {name=l163 lab=o1}
C {lab_pin.sym} 1060 1680 0 0 {name=l164 lab=da}
C {lab_pin.sym} 1100 1710 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1100 1680 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1680 0 0 {name=MNOR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1650 0 1 {name=l167 lab=o1}
C {lab_pin.sym} 1420 1680 0 0 {name=l168 lab=ponb}
C {lab_pin.sym} 1460 1710 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1460 1680 0 1 {name=l170 lab=VSS}
T {same start for every code} 1510 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1680 0 0 {name=MN2
W=0.5
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 1650 0 1 {name=l171 lab=o2}
C {lab_pin.sym} 1780 1680 0 0 {name=l172 lab=o1}
C {lab_pin.sym} 1820 1710 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1820 1680 0 1 {name=l174 lab=VSS}
T {second stage, small gate} 1870 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MPLS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l175 lab=al}
C {lab_pin.sym} -20 1920 0 0 {name=l176 lab=enb}
C {lab_pin.sym} 20 1890 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 20 1920 0 1 {name=l178 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1920 0 0 {name=MPL
W=2
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 380 1950 0 1 {name=l179 lab=o2}
C {lab_pin.sym} 340 1920 0 0 {name=l180 lab=ib}
C {lab_pin.sym} 380 1890 0 1 {name=l181 lab=al}
C {lab_pin.sym} 380 1920 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MPO2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 1950 0 1 {name=l183 lab=o2}
C {lab_pin.sym} 700 1920 0 0 {name=l184 lab=en}
C {lab_pin.sym} 740 1890 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 740 1920 0 1 {name=l186 lab=VDD}
C {sky130_stdcells/inv_1.sym} 1080 1920 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 1920 0 0 {name=l187 lab=o2}
C {lab_pin.sym} 1120 1920 0 1 {name=l188 lab=trip}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1920 0 0 {name=MPOS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1950 0 1 {name=l189 lab=osa}
C {lab_pin.sym} 1420 1920 0 0 {name=l190 lab=ponb}
C {lab_pin.sym} 1460 1890 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1460 1920 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1920 0 0 {name=R3
L=860
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1890 0 1 {name=l193 lab=osa}
C {lab_pin.sym} 1800 1950 0 1 {name=l194 lab=ro}
C {lab_pin.sym} 1780 1920 0 0 {name=l195 lab=VSS}
T {one-shot RC, about 250 ns} 1870 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2160 0 0 {name=R4
L=860
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2130 0 1 {name=l196 lab=ro}
C {lab_pin.sym} 0 2190 0 1 {name=l197 lab=osc}
C {lab_pin.sym} -20 2160 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2160 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 2130 0 1 {name=l199 lab=osc}
C {lab_pin.sym} 360 2190 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 2160 0 0 {name=MNOS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 2130 0 1 {name=l201 lab=osc}
C {lab_pin.sym} 700 2160 0 0 {name=l202 lab=ponb}
C {lab_pin.sym} 740 2190 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 740 2160 0 1 {name=l204 lab=VSS}
C {sky130_stdcells/inv_1.sym} 1080 2160 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1040 2160 0 0 {name=l205 lab=osc}
C {lab_pin.sym} 1120 2160 0 1 {name=l206 lab=osb}
C {sky130_stdcells/inv_1.sym} 1440 2160 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1400 2160 0 0 {name=l207 lab=osb}
C {lab_pin.sym} 1480 2160 0 1 {name=l208 lab=os}
C {sky130_stdcells/nor3_1.sym} 1800 2160 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 2120 0 0 {name=l209 lab=trip}
C {lab_pin.sym} 1740 2160 0 0 {name=l210 lab=os}
C {lab_pin.sym} 1740 2200 0 0 {name=l211 lab=toff}
C {lab_pin.sym} 1860 2160 0 1 {name=l212 lab=qb}
C {sky130_stdcells/nor2_2.sym} 0 2400 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2380 0 0 {name=l213 lab=ponb}
C {lab_pin.sym} -60 2420 0 0 {name=l214 lab=qb}
C {lab_pin.sym} 60 2400 0 1 {name=l215 lab=toff}
C {capa.sym} 360 2400 0 0 {name=C8
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 360 2370 0 1 {name=l216 lab=th}
C {lab_pin.sym} 360 2430 0 1 {name=l217 lab=VSS}
T {est. wire on th} 430 2440 0 0 0.2 0.2 {}
C {capa.sym} 720 2400 0 0 {name=C4
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 720 2370 0 1 {name=l218 lab=ramp}
C {lab_pin.sym} 720 2430 0 1 {name=l219 lab=VSS}
T {est. wire on ramp} 790 2440 0 0 0.2 0.2 {}
C {capa.sym} 1080 2400 0 0 {name=C5
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1080 2370 0 1 {name=l220 lab=bp2}
C {lab_pin.sym} 1080 2430 0 1 {name=l221 lab=VSS}
T {est. wire on bp2} 1150 2440 0 0 0.2 0.2 {}
C {capa.sym} 1440 2400 0 0 {name=C6
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1440 2370 0 1 {name=l222 lab=ib}
C {lab_pin.sym} 1440 2430 0 1 {name=l223 lab=VSS}
T {est. wire on ib} 1510 2440 0 0 0.2 0.2 {}
C {capa.sym} 1800 2400 0 0 {name=C7
m=1
value=1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1800 2370 0 1 {name=l224 lab=o1}
C {lab_pin.sym} 1800 2430 0 1 {name=l225 lab=VSS}
T {est. wire on o1} 1870 2440 0 0 0.2 0.2 {}
