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
L 4 -100 180 100 180 {}
L 4 -100 -10 -100 180 {}
L 4 100 -10 100 180 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pon dir=in}
L 4 -120 10 -100 10 {}
T {pon} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=en dir=in}
L 4 -120 30 -100 30 {}
T {en} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=code5 dir=in}
L 4 -120 50 -100 50 {}
T {code5} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=code4 dir=in}
L 4 -120 70 -100 70 {}
T {code4} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=code3 dir=in}
L 4 -120 90 -100 90 {}
T {code3} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=code2 dir=in}
L 4 -120 110 -100 110 {}
T {code2} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=code1 dir=in}
L 4 -120 130 -100 130 {}
T {code1} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=code0 dir=in}
L 4 -120 150 -100 150 {}
T {code0} -95 144 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=ib dir=inout}
L 4 100 10 120 10 {}
T {ib} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=toff dir=out}
L 4 100 30 120 30 {}
T {toff} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=VDD dir=inout}
L 4 100 50 120 50 {}
T {VDD} 95 44 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=VSS dir=inout}
L 4 100 70 120 70 {}
T {VSS} 95 64 0 1 0.2 0.2 {}
