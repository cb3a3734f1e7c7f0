v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 120 100 120 {}
L 4 -100 -10 -100 120 {}
L 4 100 -10 100 120 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=en dir=in}
L 4 -120 10 -100 10 {}
T {en} -95 4 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=ready dir=out}
L 4 100 10 120 10 {}
T {ready} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=ibd dir=out}
L 4 100 30 120 30 {}
T {ibd} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=ibt dir=inout}
L 4 100 50 120 50 {}
T {ibt} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=VDD dir=inout}
L 4 100 70 120 70 {}
T {VDD} 95 64 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=VSS dir=inout}
L 4 100 90 120 90 {}
T {VSS} 95 84 0 1 0.2 0.2 {}
