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
C {sky130_stdcells/inv_1.sym} 2100 1100 0 0 {name=XCB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2060 1100 0 0 {name=l200 lab=clear}
C {lab_pin.sym} 2140 1100 0 1 {name=l201 lab=clearb}
T {reset-dominant output latches, cleared when NON falls} 2000 1040 0 0 0.2 0.2 {}
T {cmp_hi storage, hn low when set} 2000 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1320 0 0 {name=MHS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 1 {name=l210 lab=hn}
C {lab_pin.sym} 2080 1320 0 0 {name=l211 lab=hset}
C {lab_pin.sym} 2120 1350 0 1 {name=l212 lab=hs}
C {lab_pin.sym} 2120 1320 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1540 0 0 {name=MHC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 1 {name=l214 lab=hs}
C {lab_pin.sym} 2080 1540 0 0 {name=l215 lab=clearb}
C {lab_pin.sym} 2120 1570 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 2120 1540 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1760 0 0 {name=MHR W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l218 lab=hn}
C {lab_pin.sym} 2080 1760 0 0 {name=l219 lab=clearb}
C {lab_pin.sym} 2120 1730 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 2120 1760 0 1 {name=l221 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1980 0 0 {name=MHKP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 2010 0 1 {name=l222 lab=hn}
C {lab_pin.sym} 2080 1980 0 0 {name=l223 lab=hi}
C {lab_pin.sym} 2120 1950 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 2120 1980 0 1 {name=l225 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2200 0 0 {name=MHKN W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l226 lab=hn}
C {lab_pin.sym} 2080 2200 0 0 {name=l227 lab=hi}
C {lab_pin.sym} 2120 2230 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 2120 2200 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2420 0 0 {name=CH model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2390 0 1 {name=l230 lab=hn}
C {lab_pin.sym} 2100 2450 0 1 {name=l231 lab=VSS}
C {sky130_stdcells/inv_1.sym} 2100 2640 0 0 {name=XHO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2060 2640 0 0 {name=l232 lab=hn}
C {lab_pin.sym} 2140 2640 0 1 {name=l233 lab=hi}
T {cmp_valid storage, vn low when set} 2800 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1320 0 0 {name=MVS W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1290 0 1 {name=l240 lab=vn}
C {lab_pin.sym} 2880 1320 0 0 {name=l241 lab=vset}
C {lab_pin.sym} 2920 1350 0 1 {name=l242 lab=vs}
C {lab_pin.sym} 2920 1320 0 1 {name=l243 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1540 0 0 {name=MVC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1510 0 1 {name=l244 lab=vs}
C {lab_pin.sym} 2880 1540 0 0 {name=l245 lab=clearb}
C {lab_pin.sym} 2920 1570 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 2920 1540 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2900 1760 0 0 {name=MVR W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2920 1790 0 1 {name=l248 lab=vn}
C {lab_pin.sym} 2880 1760 0 0 {name=l249 lab=clearb}
C {lab_pin.sym} 2920 1730 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 2920 1760 0 1 {name=l251 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2900 1980 0 0 {name=MVKP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2920 2010 0 1 {name=l252 lab=vn}
C {lab_pin.sym} 2880 1980 0 0 {name=l253 lab=valid}
C {lab_pin.sym} 2920 1950 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 2920 1980 0 1 {name=l255 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 2200 0 0 {name=MVKN W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 2170 0 1 {name=l256 lab=vn}
C {lab_pin.sym} 2880 2200 0 0 {name=l257 lab=valid}
C {lab_pin.sym} 2920 2230 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 2920 2200 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 2420 0 0 {name=CV model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 2390 0 1 {name=l260 lab=vn}
C {lab_pin.sym} 2900 2450 0 1 {name=l261 lab=VSS}
C {sky130_stdcells/inv_1.sym} 2900 2640 0 0 {name=XVO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2860 2640 0 0 {name=l262 lab=vn}
C {lab_pin.sym} 2940 2640 0 1 {name=l263 lab=valid}
T {The keepers (nFET L 4, hvt pFET L 1) give at most 18 uA at ff_hot and each storage node carries about 30 fF, so that no time step under about 2 ns can hold a flipped state. Cross-coupled NOR2 latches here were flipped by ngspice inside one 0.14 ns step while the timer tripped. Short keepers keep their gate load, which every decision switches, small.} 2000 2760 0 0 0.2 0.2 {}
T {series device blocks the set while clear is high} 2250 1530 0 0 0.2 0.2 {}
T {hvt, the plain pfet leaks at ff_hot. W 4 resets the 30 fF node within a 0.4 ns clear at ss_cold} 2250 1750 0 0 0.2 0.2 {}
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
