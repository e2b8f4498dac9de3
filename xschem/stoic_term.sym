v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
B 5 97.5 -32.5 102.5 -27.5 {name=tp dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=tn dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=rep dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=tap dir=inout}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
B 5 -102.5 -112.5 -97.5 -107.5 {name=gb4 dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=gb3 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=gb2 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=gb1 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=gb0 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=rb4 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=rb3 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=rb2 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=rb1 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=rb0 dir=in}
T {@symname} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -148 0 0 0.2 0.2 {}
T {tp} 75 -34 0 1 0.2 0.2 {}
T {tn} 75 -14 0 1 0.2 0.2 {}
T {rep} 75 6 0 1 0.2 0.2 {}
T {tap} 75 26 0 1 0.2 0.2 {}
T {vdd} 0 -126 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 116 0 0 0.2 0.2 {hcenter=true}
T {gb4} -75 -114 0 0 0.2 0.2 {}
T {gb3} -75 -94 0 0 0.2 0.2 {}
T {gb2} -75 -74 0 0 0.2 0.2 {}
T {gb1} -75 -54 0 0 0.2 0.2 {}
T {gb0} -75 -34 0 0 0.2 0.2 {}
T {rb4} -75 26 0 0 0.2 0.2 {}
T {rb3} -75 46 0 0 0.2 0.2 {}
T {rb2} -75 66 0 0 0.2 0.2 {}
T {rb1} -75 86 0 0 0.2 0.2 {}
T {rb0} -75 106 0 0 0.2 0.2 {}
