v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 4 -100 -50 -80 -50 {}
T {inp} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 4 -100 -30 -80 -30 {}
T {inn} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=strobe dir=in}
L 4 -100 -10 -80 -10 {}
T {strobe} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clear dir=in}
L 4 -100 10 -80 10 {}
T {clear} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=hi dir=out}
L 4 100 -50 80 -50 {}
T {hi} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=valid dir=out}
L 4 100 -30 80 -30 {}
T {valid} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VDD dir=inout}
L 4 -100 30 -80 30 {}
T {VDD} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
L 4 -100 50 -80 50 {}
T {VSS} -75 44 0 0 0.2 0.2 {}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
