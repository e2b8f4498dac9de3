v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -310 0 0 {name=p4 lab=q}
C {opin.sym} -600 -280 0 0 {name=p5 lab=qb}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vss}
T {StrongARM latch and NAND SR latch} -600 -520 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M0 L=0.15 W=8 nf=2 mult=1
ad=1.16 pd=8.58 as=2.32 ps=17.16
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 630 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 600 2 0 {name=l4 sig_type=std_logic lab=vss}
T {tail switch, wide so that the pair sets the current} 80 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 400 0 0 {name=M1 L=1 W=30 nf=4 mult=1
ad=4.35 pd=31.16 as=6.525 ps=46.74
nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 370 2 0 {name=l5 sig_type=std_logic lab=xm}
C {lab_pin.sym} -280 430 2 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 400 0 0 {name=l7 sig_type=std_logic lab=gatep}
C {lab_pin.sym} -280 400 2 0 {name=l8 sig_type=std_logic lab=vss}
T {lvt pair, 30 um2 each for 1.4 mV offset sigma, L=1 for speed} -220 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M2 L=1 W=30 nf=4 mult=1
ad=4.35 pd=31.16 as=6.525 ps=46.74
nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 2 0 {name=l9 sig_type=std_logic lab=xp}
C {lab_pin.sym} 320 430 2 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 400 0 0 {name=l11 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 320 400 2 0 {name=l12 sig_type=std_logic lab=vss}
T {as M1} 380 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M3 L=0.5 W=4 nf=2 mult=1
ad=0.58 pd=4.58 as=1.16 ps=9.16
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 2 0 {name=l13 sig_type=std_logic lab=outm}
C {lab_pin.sym} -280 230 2 0 {name=l14 sig_type=std_logic lab=xm}
C {lab_pin.sym} -320 200 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} -280 200 2 0 {name=l16 sig_type=std_logic lab=vss}
T {latch nfet, L=0.5 keeps its share of the offset near 0.3 mV} -220 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=0.5 W=4 nf=2 mult=1
ad=0.58 pd=4.58 as=1.16 ps=9.16
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 2 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 230 2 0 {name=l18 sig_type=std_logic lab=xp}
C {lab_pin.sym} 280 200 0 0 {name=l19 sig_type=std_logic lab=outm}
C {lab_pin.sym} 320 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {as M3} 380 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M5 L=0.3 W=8 nf=2 mult=1
ad=1.16 pd=8.58 as=2.32 ps=17.16
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 30 2 0 {name=l22 sig_type=std_logic lab=outm}
C {lab_pin.sym} -320 0 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} -280 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {latch pfet, strong so the outputs dip less before they part} -220 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M6 L=0.3 W=8 nf=2 mult=1
ad=1.16 pd=8.58 as=2.32 ps=17.16
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 2 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l27 sig_type=std_logic lab=outm}
C {lab_pin.sym} 320 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {as M5} 380 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -30 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 30 2 0 {name=l30 sig_type=std_logic lab=outm}
C {lab_pin.sym} -920 0 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} -880 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {output precharge} -820 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 2 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 0 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {as M7} 980 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 170 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 230 2 0 {name=l38 sig_type=std_logic lab=xm}
C {lab_pin.sym} -920 200 0 0 {name=l39 sig_type=std_logic lab=clk}
C {lab_pin.sym} -880 200 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {drain precharge, so no charge is left from the last decision} -820 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 230 2 0 {name=l42 sig_type=std_logic lab=xp}
C {lab_pin.sym} 880 200 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 200 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {as M9} 980 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 500 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -900 470 2 0 {name=l45 sig_type=std_logic lab=gatep}
C {lab_pin.sym} -900 530 2 0 {name=l46 sig_type=std_logic lab=vss}
T {2 pF per input turns the kick into common mode} -840 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 500 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 470 2 0 {name=l47 sig_type=std_logic lab=gatep}
C {lab_pin.sym} -700 530 2 0 {name=l48 sig_type=std_logic lab=vss}
T {as C1} -640 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 470 2 0 {name=l49 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1100 530 2 0 {name=l50 sig_type=std_logic lab=vss}
T {as C1} 1160 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 470 2 0 {name=l51 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1300 530 2 0 {name=l52 sig_type=std_logic lab=vss}
T {as C1} 1360 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 30 2 0 {name=l54 sig_type=std_logic lab=outmb}
C {lab_pin.sym} 1680 0 0 0 {name=l55 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1720 0 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {low threshold, so the dip of both outputs never trips it} 1780 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 2 0 {name=l57 sig_type=std_logic lab=outmb}
C {lab_pin.sym} 1720 230 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 200 0 0 {name=l59 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1720 200 2 0 {name=l60 sig_type=std_logic lab=vss}
T {strong nfet, pulls the threshold down} 1780 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 2 0 {name=l62 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1980 0 0 0 {name=l63 sig_type=std_logic lab=outmb}
C {lab_pin.sym} 2020 0 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {high threshold, the second filter for the dip} 2080 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 2 0 {name=l65 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2020 230 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l67 sig_type=std_logic lab=outmb}
C {lab_pin.sym} 2020 200 2 0 {name=l68 sig_type=std_logic lab=vss}
T {weak nfet, pushes the threshold up} 2080 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 530 2 0 {name=l70 sig_type=std_logic lab=outpb}
C {lab_pin.sym} 1680 500 0 0 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1720 500 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {as M19} 1780 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 670 2 0 {name=l73 sig_type=std_logic lab=outpb}
C {lab_pin.sym} 1720 730 2 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 700 0 0 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1720 700 2 0 {name=l76 sig_type=std_logic lab=vss}
T {as M20} 1780 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 pd=3.58 as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 530 2 0 {name=l78 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1980 500 0 0 {name=l79 sig_type=std_logic lab=outpb}
C {lab_pin.sym} 2020 500 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {as M21} 2080 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 2 0 {name=l81 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 2020 730 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 700 0 0 {name=l83 sig_type=std_logic lab=outpb}
C {lab_pin.sym} 2020 700 2 0 {name=l84 sig_type=std_logic lab=vss}
T {as M22} 2080 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 30 2 0 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 2480 0 0 0 {name=l87 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2520 0 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {SR latch pfet, holds q while clk is low} 2580 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 30 2 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 2780 0 0 0 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2820 0 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {as M11} 2880 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 2 0 {name=l93 sig_type=std_logic lab=q}
C {lab_pin.sym} 2520 230 2 0 {name=l94 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2480 200 0 0 {name=l95 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2520 200 2 0 {name=l96 sig_type=std_logic lab=vss}
T {SR latch nfet, stacked pair} 2580 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 2 0 {name=l97 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2520 430 2 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 400 0 0 {name=l99 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2520 400 2 0 {name=l100 sig_type=std_logic lab=vss}
T {as M13} 2580 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 30 2 0 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3380 0 0 0 {name=l103 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 3420 0 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {as M11} 3480 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -30 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 30 2 0 {name=l106 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3680 0 0 0 {name=l107 sig_type=std_logic lab=q}
C {lab_pin.sym} 3720 0 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {as M11} 3780 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 2 0 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3420 230 2 0 {name=l110 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 3380 200 0 0 {name=l111 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 3420 200 2 0 {name=l112 sig_type=std_logic lab=vss}
T {as M13} 3480 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 370 2 0 {name=l113 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 3420 430 2 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 400 0 0 {name=l115 sig_type=std_logic lab=q}
C {lab_pin.sym} 3420 400 2 0 {name=l116 sig_type=std_logic lab=vss}
T {as M13} 3480 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 800 0 0 {name=R1 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -900 770 2 0 {name=l117 sig_type=std_logic lab=inp}
C {lab_pin.sym} -900 830 2 0 {name=l118 sig_type=std_logic lab=gatep}
C {lab_pin.sym} -920 800 0 0 {name=l119 sig_type=std_logic lab=vss}
T {about 200 ohm, so a zap on ext meets its clamp first} -840 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -300 800 0 0 {name=R2 L=2.25 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -300 770 2 0 {name=l120 sig_type=std_logic lab=inn}
C {lab_pin.sym} -300 830 2 0 {name=l121 sig_type=std_logic lab=gaten}
C {lab_pin.sym} -320 800 0 0 {name=l122 sig_type=std_logic lab=vss}
T {as R1, so rep sees the network that ext sees} -240 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 770 2 0 {name=l123 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 830 2 0 {name=l124 sig_type=std_logic lab=vss}
T {about 1 pF on rep, standing for the ext pin's own capacitance} 360 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 770 2 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 830 2 0 {name=l126 sig_type=std_logic lab=vss}
T {dummy that mirrors C5 in the layout, both plates on vss, so ext is not loaded} 960 790 0 0 0.25 0.25 {}
