v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 -80 150 80 150 {}
L 4 -80 -150 -80 150 {}
L 4 80 -150 80 150 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=noff dir=in}
L 4 -100 -130 -80 -130 {}
T {noff} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=sw6 dir=in}
L 4 -100 -110 -80 -110 {}
T {sw6} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=sw5 dir=in}
L 4 -100 -90 -80 -90 {}
T {sw5} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=sw4 dir=in}
L 4 -100 -70 -80 -70 {}
T {sw4} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=sw3 dir=in}
L 4 -100 -50 -80 -50 {}
T {sw3} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=sw2 dir=in}
L 4 -100 -30 -80 -30 {}
T {sw2} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sw1 dir=in}
L 4 -100 -10 -80 -10 {}
T {sw1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=sw0 dir=in}
L 4 -100 10 -80 10 {}
T {sw0} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=toff dir=in}
L 4 -100 30 -80 30 {}
T {toff} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=run dir=in}
L 4 -100 50 -80 50 {}
T {run} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=en dir=in}
L 4 -100 70 -80 70 {}
T {en} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ib dir=inout}
L 4 -100 90 -80 90 {}
T {ib} -75 84 0 0 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=pon dir=out}
L 4 100 -130 80 -130 {}
T {pon} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=pdrv dir=out}
L 4 100 -110 80 -110 {}
T {pdrv} 75 -116 0 1 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VDD dir=inout}
L 4 -100 110 -80 110 {}
T {VDD} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=VSS dir=inout}
L 4 -100 130 -80 130 {}
T {VSS} -75 124 0 0 0.2 0.2 {}
T {@symname} 0 -175 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 155 0 0 0.2 0.2 {hcenter=true}
