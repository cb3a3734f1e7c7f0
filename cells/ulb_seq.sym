v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=non dir=in}
L 4 -100 -60 -80 -60 {}
T {non} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=run dir=in}
L 4 -100 -40 -80 -40 {}
T {run} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pg dir=in}
L 4 -100 -20 -80 -20 {}
T {pg} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=cmp_valid dir=in}
L 4 -100 0 -80 0 {}
T {cmp_valid} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=non_g dir=out}
L 4 100 -60 80 -60 {}
T {non_g} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=noff dir=out}
L 4 100 -40 80 -40 {}
T {noff} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=pgok dir=out}
L 4 100 -20 80 -20 {}
T {pgok} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=strobe dir=out}
L 4 100 0 80 0 {}
T {strobe} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=clear dir=out}
L 4 100 20 80 20 {}
T {clear} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=damp dir=out}
L 4 100 40 80 40 {}
T {damp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=en dir=out}
L 4 100 60 80 60 {}
T {en} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
L 4 -100 20 -80 20 {}
T {VDD} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 4 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {@symname} 0 -105 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
