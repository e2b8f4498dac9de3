v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 -80 30 -60 30 {}
L 4 -80 40 -60 40 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=ibias dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -68 0 0 0.2 0.2 {}
T {inp} -55 -24 0 0 0.2 0.2 {}
T {inn} -55 -4 0 0 0.2 0.2 {}
T {outp} 55 -24 0 1 0.2 0.2 {}
T {outn} 55 -4 0 1 0.2 0.2 {}
T {ibias} -55 26 0 0 0.2 0.2 {}
T {en} -55 36 0 0 0.2 0.2 {}
T {vdd} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 36 0 0 0.2 0.2 {hcenter=true}
