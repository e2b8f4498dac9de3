v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=tp}
C {iopin.sym} -500 -280 0 0 {name=p2 lab=tn}
C {iopin.sym} -500 -260 0 0 {name=p3 lab=rep}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=tap}
C {iopin.sym} -500 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vss}
C {ipin.sym} -500 -180 0 0 {name=p7 lab=gb4}
C {ipin.sym} -500 -160 0 0 {name=p8 lab=gb3}
C {ipin.sym} -500 -140 0 0 {name=p9 lab=gb2}
C {ipin.sym} -500 -120 0 0 {name=p10 lab=gb1}
C {ipin.sym} -500 -100 0 0 {name=p11 lab=gb0}
C {ipin.sym} -500 -80 0 0 {name=p12 lab=rb4}
C {ipin.sym} -500 -60 0 0 {name=p13 lab=rb3}
C {ipin.sym} -500 -40 0 0 {name=p14 lab=rb2}
C {ipin.sym} -500 -20 0 0 {name=p15 lab=rb1}
C {ipin.sym} -500 0 0 0 {name=p16 lab=rb0}
T {termination, two legs of eight slices and the replica slice} -500 -400 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RFP[39:0] L=4.93 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 2 0 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 30 2 0 {name=l2 sig_type=std_logic lab=tap}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {fixed branch, five units a slice, no switch: holds range at ss, -40 C; 4.93 um, since five 4.4 um units would move the centre code by 3.5 codes} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=RP0A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 2 0 {name=l4 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 230 2 0 {name=l5 sig_type=std_logic lab=mP00[7:0]}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {8 units in series} 40 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 280 0 0 {name=RP0B[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 250 2 0 {name=l7 sig_type=std_logic lab=mP00[7:0]}
C {lab_pin.sym} 0 310 2 0 {name=l8 sig_type=std_logic lab=mP01[7:0]}
C {lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 360 0 0 {name=RP0C[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 2 0 {name=l10 sig_type=std_logic lab=mP01[7:0]}
C {lab_pin.sym} 0 390 2 0 {name=l11 sig_type=std_logic lab=mP02[7:0]}
C {lab_pin.sym} -20 360 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 440 0 0 {name=RP0D[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 410 2 0 {name=l13 sig_type=std_logic lab=mP02[7:0]}
C {lab_pin.sym} 0 470 2 0 {name=l14 sig_type=std_logic lab=mP03[7:0]}
C {lab_pin.sym} -20 440 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 520 0 0 {name=RP0E[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 2 0 {name=l16 sig_type=std_logic lab=mP03[7:0]}
C {lab_pin.sym} 0 550 2 0 {name=l17 sig_type=std_logic lab=mP04[7:0]}
C {lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=RP0F[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 2 0 {name=l19 sig_type=std_logic lab=mP04[7:0]}
C {lab_pin.sym} 0 630 2 0 {name=l20 sig_type=std_logic lab=mP05[7:0]}
C {lab_pin.sym} -20 600 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 680 0 0 {name=RP0G[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 650 2 0 {name=l22 sig_type=std_logic lab=mP05[7:0]}
C {lab_pin.sym} 0 710 2 0 {name=l23 sig_type=std_logic lab=mP06[7:0]}
C {lab_pin.sym} -20 680 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 760 0 0 {name=RP0H[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 730 2 0 {name=l25 sig_type=std_logic lab=mP06[7:0]}
C {lab_pin.sym} 0 790 2 0 {name=l26 sig_type=std_logic lab=dP0[7:0]}
C {lab_pin.sym} -20 760 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MSP0[7:0] L=0.15 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 2 0 {name=l28 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 1030 2 0 {name=l29 sig_type=std_logic lab=dP0[7:0]}
C {lab_pin.sym} -20 1000 0 0 {name=l30 sig_type=std_logic lab=gb0}
C {lab_pin.sym} 20 1000 2 0 {name=l31 sig_type=std_logic lab=vdd}
T {40 um as two 20 um fingers sharing a drain: 9% of its branch at ss, -40 C, 1.98 V (2% at tt); narrower pushes the replica past its error share} 60 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 200 0 0 {name=RP1A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 2 0 {name=l32 sig_type=std_logic lab=tp}
C {lab_pin.sym} 300 230 2 0 {name=l33 sig_type=std_logic lab=mP10[7:0]}
C {lab_pin.sym} 280 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {4 units in series} 340 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 280 0 0 {name=RP1B[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 250 2 0 {name=l35 sig_type=std_logic lab=mP10[7:0]}
C {lab_pin.sym} 300 310 2 0 {name=l36 sig_type=std_logic lab=mP11[7:0]}
C {lab_pin.sym} 280 280 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 360 0 0 {name=RP1C[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 330 2 0 {name=l38 sig_type=std_logic lab=mP11[7:0]}
C {lab_pin.sym} 300 390 2 0 {name=l39 sig_type=std_logic lab=mP12[7:0]}
C {lab_pin.sym} 280 360 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 440 0 0 {name=RP1D[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 410 2 0 {name=l41 sig_type=std_logic lab=mP12[7:0]}
C {lab_pin.sym} 300 470 2 0 {name=l42 sig_type=std_logic lab=dP1[7:0]}
C {lab_pin.sym} 280 440 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MSP1[7:0] L=0.15 W=80 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 2 0 {name=l44 sig_type=std_logic lab=tap}
C {lab_pin.sym} 320 1030 2 0 {name=l45 sig_type=std_logic lab=dP1[7:0]}
C {lab_pin.sym} 280 1000 0 0 {name=l46 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 320 1000 2 0 {name=l47 sig_type=std_logic lab=vdd}
T {80 um, nf 2: twice bit 0, same share} 360 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 200 0 0 {name=RP2A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 2 0 {name=l48 sig_type=std_logic lab=tp}
C {lab_pin.sym} 600 230 2 0 {name=l49 sig_type=std_logic lab=mP20[7:0]}
C {lab_pin.sym} 580 200 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2 units in series} 640 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 280 0 0 {name=RP2B[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 250 2 0 {name=l51 sig_type=std_logic lab=mP20[7:0]}
C {lab_pin.sym} 600 310 2 0 {name=l52 sig_type=std_logic lab=dP2[7:0]}
C {lab_pin.sym} 580 280 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MSP2[7:0] L=0.15 W=160 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 2 0 {name=l54 sig_type=std_logic lab=tap}
C {lab_pin.sym} 620 1030 2 0 {name=l55 sig_type=std_logic lab=dP2[7:0]}
C {lab_pin.sym} 580 1000 0 0 {name=l56 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 620 1000 2 0 {name=l57 sig_type=std_logic lab=vdd}
T {160 um, nf 4: four times bit 0} 660 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 200 0 0 {name=RP3A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 2 0 {name=l58 sig_type=std_logic lab=tp}
C {lab_pin.sym} 900 230 2 0 {name=l59 sig_type=std_logic lab=dP3[7:0]}
C {lab_pin.sym} 880 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {one unit} 940 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MSP3[7:0] L=0.15 W=320 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 2 0 {name=l61 sig_type=std_logic lab=tap}
C {lab_pin.sym} 920 1030 2 0 {name=l62 sig_type=std_logic lab=dP3[7:0]}
C {lab_pin.sym} 880 1000 0 0 {name=l63 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 920 1000 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {320 um, nf 8: eight times bit 0} 960 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 200 0 0 {name=RP4A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 2 0 {name=l65 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1200 230 2 0 {name=l66 sig_type=std_logic lab=dP4[7:0]}
C {lab_pin.sym} 1180 200 0 0 {name=l67 sig_type=std_logic lab=vss}
T {two units in parallel} 1240 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 200 0 0 {name=RP4B[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 2 0 {name=l68 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1300 230 2 0 {name=l69 sig_type=std_logic lab=dP4[7:0]}
C {lab_pin.sym} 1280 200 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MSP4[7:0] L=0.15 W=640 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 2 0 {name=l71 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1220 1030 2 0 {name=l72 sig_type=std_logic lab=dP4[7:0]}
C {lab_pin.sym} 1180 1000 0 0 {name=l73 sig_type=std_logic lab=gb4}
C {lab_pin.sym} 1220 1000 2 0 {name=l74 sig_type=std_logic lab=vdd}
T {640 um, nf 16: sixteen times bit 0} 1260 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=RFN[39:0] L=4.93 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 2 0 {name=l75 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2000 30 2 0 {name=l76 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1980 0 0 0 {name=l77 sig_type=std_logic lab=vss}
T {fixed branch, five units a slice, no switch: holds range at ss, -40 C; 4.93 um, since five 4.4 um units would move the centre code by 3.5 codes} 2040 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 200 0 0 {name=RN0A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 2 0 {name=l78 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2000 230 2 0 {name=l79 sig_type=std_logic lab=mN00[7:0]}
C {lab_pin.sym} 1980 200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {8 units in series} 2040 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 280 0 0 {name=RN0B[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 250 2 0 {name=l81 sig_type=std_logic lab=mN00[7:0]}
C {lab_pin.sym} 2000 310 2 0 {name=l82 sig_type=std_logic lab=mN01[7:0]}
C {lab_pin.sym} 1980 280 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 360 0 0 {name=RN0C[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 330 2 0 {name=l84 sig_type=std_logic lab=mN01[7:0]}
C {lab_pin.sym} 2000 390 2 0 {name=l85 sig_type=std_logic lab=mN02[7:0]}
C {lab_pin.sym} 1980 360 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 440 0 0 {name=RN0D[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 410 2 0 {name=l87 sig_type=std_logic lab=mN02[7:0]}
C {lab_pin.sym} 2000 470 2 0 {name=l88 sig_type=std_logic lab=mN03[7:0]}
C {lab_pin.sym} 1980 440 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 520 0 0 {name=RN0E[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 490 2 0 {name=l90 sig_type=std_logic lab=mN03[7:0]}
C {lab_pin.sym} 2000 550 2 0 {name=l91 sig_type=std_logic lab=mN04[7:0]}
C {lab_pin.sym} 1980 520 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 600 0 0 {name=RN0F[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 2 0 {name=l93 sig_type=std_logic lab=mN04[7:0]}
C {lab_pin.sym} 2000 630 2 0 {name=l94 sig_type=std_logic lab=mN05[7:0]}
C {lab_pin.sym} 1980 600 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 680 0 0 {name=RN0G[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 650 2 0 {name=l96 sig_type=std_logic lab=mN05[7:0]}
C {lab_pin.sym} 2000 710 2 0 {name=l97 sig_type=std_logic lab=mN06[7:0]}
C {lab_pin.sym} 1980 680 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 760 0 0 {name=RN0H[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 730 2 0 {name=l99 sig_type=std_logic lab=mN06[7:0]}
C {lab_pin.sym} 2000 790 2 0 {name=l100 sig_type=std_logic lab=dN0[7:0]}
C {lab_pin.sym} 1980 760 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MSN0[7:0] L=0.15 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 2 0 {name=l102 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2020 1030 2 0 {name=l103 sig_type=std_logic lab=dN0[7:0]}
C {lab_pin.sym} 1980 1000 0 0 {name=l104 sig_type=std_logic lab=gb0}
C {lab_pin.sym} 2020 1000 2 0 {name=l105 sig_type=std_logic lab=vdd}
T {40 um as two 20 um fingers sharing a drain: 9% of its branch at ss, -40 C, 1.98 V (2% at tt); narrower pushes the replica past its error share} 2060 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 200 0 0 {name=RN1A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 170 2 0 {name=l106 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2300 230 2 0 {name=l107 sig_type=std_logic lab=mN10[7:0]}
C {lab_pin.sym} 2280 200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {4 units in series} 2340 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 280 0 0 {name=RN1B[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 250 2 0 {name=l109 sig_type=std_logic lab=mN10[7:0]}
C {lab_pin.sym} 2300 310 2 0 {name=l110 sig_type=std_logic lab=mN11[7:0]}
C {lab_pin.sym} 2280 280 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 360 0 0 {name=RN1C[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 330 2 0 {name=l112 sig_type=std_logic lab=mN11[7:0]}
C {lab_pin.sym} 2300 390 2 0 {name=l113 sig_type=std_logic lab=mN12[7:0]}
C {lab_pin.sym} 2280 360 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 440 0 0 {name=RN1D[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 410 2 0 {name=l115 sig_type=std_logic lab=mN12[7:0]}
C {lab_pin.sym} 2300 470 2 0 {name=l116 sig_type=std_logic lab=dN1[7:0]}
C {lab_pin.sym} 2280 440 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=MSN1[7:0] L=0.15 W=80 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 970 2 0 {name=l118 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2320 1030 2 0 {name=l119 sig_type=std_logic lab=dN1[7:0]}
C {lab_pin.sym} 2280 1000 0 0 {name=l120 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 2320 1000 2 0 {name=l121 sig_type=std_logic lab=vdd}
T {80 um, nf 2: twice bit 0, same share} 2360 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 200 0 0 {name=RN2A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 2 0 {name=l122 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2600 230 2 0 {name=l123 sig_type=std_logic lab=mN20[7:0]}
C {lab_pin.sym} 2580 200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {2 units in series} 2640 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 280 0 0 {name=RN2B[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 250 2 0 {name=l125 sig_type=std_logic lab=mN20[7:0]}
C {lab_pin.sym} 2600 310 2 0 {name=l126 sig_type=std_logic lab=dN2[7:0]}
C {lab_pin.sym} 2580 280 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=MSN2[7:0] L=0.15 W=160 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 2 0 {name=l128 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2620 1030 2 0 {name=l129 sig_type=std_logic lab=dN2[7:0]}
C {lab_pin.sym} 2580 1000 0 0 {name=l130 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 2620 1000 2 0 {name=l131 sig_type=std_logic lab=vdd}
T {160 um, nf 4: four times bit 0} 2660 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2900 200 0 0 {name=RN3A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 170 2 0 {name=l132 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2900 230 2 0 {name=l133 sig_type=std_logic lab=dN3[7:0]}
C {lab_pin.sym} 2880 200 0 0 {name=l134 sig_type=std_logic lab=vss}
T {one unit} 2940 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1000 0 0 {name=MSN3[7:0] L=0.15 W=320 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 970 2 0 {name=l135 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2920 1030 2 0 {name=l136 sig_type=std_logic lab=dN3[7:0]}
C {lab_pin.sym} 2880 1000 0 0 {name=l137 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 2920 1000 2 0 {name=l138 sig_type=std_logic lab=vdd}
T {320 um, nf 8: eight times bit 0} 2960 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3200 200 0 0 {name=RN4A[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 170 2 0 {name=l139 sig_type=std_logic lab=tn}
C {lab_pin.sym} 3200 230 2 0 {name=l140 sig_type=std_logic lab=dN4[7:0]}
C {lab_pin.sym} 3180 200 0 0 {name=l141 sig_type=std_logic lab=vss}
T {two units in parallel} 3240 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3300 200 0 0 {name=RN4B[7:0] L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 170 2 0 {name=l142 sig_type=std_logic lab=tn}
C {lab_pin.sym} 3300 230 2 0 {name=l143 sig_type=std_logic lab=dN4[7:0]}
C {lab_pin.sym} 3280 200 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1000 0 0 {name=MSN4[7:0] L=0.15 W=640 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 970 2 0 {name=l145 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3220 1030 2 0 {name=l146 sig_type=std_logic lab=dN4[7:0]}
C {lab_pin.sym} 3180 1000 0 0 {name=l147 sig_type=std_logic lab=gb4}
C {lab_pin.sym} 3220 1000 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {640 um, nf 16: sixteen times bit 0} 3260 990 0 0 0.3 0.3 {}
T {replica slice, one leg scaled by 8} 3500 -400 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 0 0 0 {name=RRF[3:0] L=4.93 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -30 2 0 {name=l1 sig_type=std_logic lab=rep}
C {lab_pin.sym} 4000 30 2 0 {name=l2 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3980 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {fixed branch, four of the leg's five units} 4040 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4120 0 0 0 {name=RRX L=5.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4120 -30 2 0 {name=l4 sig_type=std_logic lab=rep}
C {lab_pin.sym} 4120 30 2 0 {name=l5 sig_type=std_logic lab=tap}
C {lab_pin.sym} 4100 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {fifth unit: half an LSB weaker, less 0.8% that centres the replica switch error over corners and supplies; a step this small has no series-parallel form in 4.4 um units} 4160 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 200 0 0 {name=RR0A L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 170 2 0 {name=l7 sig_type=std_logic lab=rep}
C {lab_pin.sym} 4000 230 2 0 {name=l8 sig_type=std_logic lab=rm00}
C {lab_pin.sym} 3980 200 0 0 {name=l9 sig_type=std_logic lab=vss}
T {8 units in series} 4040 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 280 0 0 {name=RR0B L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 250 2 0 {name=l10 sig_type=std_logic lab=rm00}
C {lab_pin.sym} 4000 310 2 0 {name=l11 sig_type=std_logic lab=rm01}
C {lab_pin.sym} 3980 280 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 360 0 0 {name=RR0C L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 330 2 0 {name=l13 sig_type=std_logic lab=rm01}
C {lab_pin.sym} 4000 390 2 0 {name=l14 sig_type=std_logic lab=rm02}
C {lab_pin.sym} 3980 360 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 440 0 0 {name=RR0D L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 410 2 0 {name=l16 sig_type=std_logic lab=rm02}
C {lab_pin.sym} 4000 470 2 0 {name=l17 sig_type=std_logic lab=rm03}
C {lab_pin.sym} 3980 440 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 520 0 0 {name=RR0E L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 490 2 0 {name=l19 sig_type=std_logic lab=rm03}
C {lab_pin.sym} 4000 550 2 0 {name=l20 sig_type=std_logic lab=rm04}
C {lab_pin.sym} 3980 520 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 600 0 0 {name=RR0F L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 570 2 0 {name=l22 sig_type=std_logic lab=rm04}
C {lab_pin.sym} 4000 630 2 0 {name=l23 sig_type=std_logic lab=rm05}
C {lab_pin.sym} 3980 600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 680 0 0 {name=RR0G L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 650 2 0 {name=l25 sig_type=std_logic lab=rm05}
C {lab_pin.sym} 4000 710 2 0 {name=l26 sig_type=std_logic lab=rm06}
C {lab_pin.sym} 3980 680 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4000 760 0 0 {name=RR0H L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4000 730 2 0 {name=l28 sig_type=std_logic lab=rm06}
C {lab_pin.sym} 4000 790 2 0 {name=l29 sig_type=std_logic lab=rd0}
C {lab_pin.sym} 3980 760 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1000 0 0 {name=MSR0 L=0.15 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 970 2 0 {name=l31 sig_type=std_logic lab=tap}
C {lab_pin.sym} 4020 1030 2 0 {name=l32 sig_type=std_logic lab=rd0}
C {lab_pin.sym} 3980 1000 0 0 {name=l33 sig_type=std_logic lab=rb0}
C {lab_pin.sym} 4020 1000 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {40 um as two 20 um fingers sharing a drain: 9% of its branch at ss, -40 C, 1.98 V (2% at tt); narrower pushes the replica past its error share} 4060 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4300 200 0 0 {name=RR1A L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4300 170 2 0 {name=l35 sig_type=std_logic lab=rep}
C {lab_pin.sym} 4300 230 2 0 {name=l36 sig_type=std_logic lab=rm10}
C {lab_pin.sym} 4280 200 0 0 {name=l37 sig_type=std_logic lab=vss}
T {4 units in series} 4340 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4300 280 0 0 {name=RR1B L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4300 250 2 0 {name=l38 sig_type=std_logic lab=rm10}
C {lab_pin.sym} 4300 310 2 0 {name=l39 sig_type=std_logic lab=rm11}
C {lab_pin.sym} 4280 280 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4300 360 0 0 {name=RR1C L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4300 330 2 0 {name=l41 sig_type=std_logic lab=rm11}
C {lab_pin.sym} 4300 390 2 0 {name=l42 sig_type=std_logic lab=rm12}
C {lab_pin.sym} 4280 360 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4300 440 0 0 {name=RR1D L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4300 410 2 0 {name=l44 sig_type=std_logic lab=rm12}
C {lab_pin.sym} 4300 470 2 0 {name=l45 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 4280 440 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1000 0 0 {name=MSR1 L=0.15 W=80 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 970 2 0 {name=l47 sig_type=std_logic lab=tap}
C {lab_pin.sym} 4320 1030 2 0 {name=l48 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 4280 1000 0 0 {name=l49 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 4320 1000 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {80 um, nf 2: twice bit 0, same share} 4360 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4600 200 0 0 {name=RR2A L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 170 2 0 {name=l51 sig_type=std_logic lab=rep}
C {lab_pin.sym} 4600 230 2 0 {name=l52 sig_type=std_logic lab=rm20}
C {lab_pin.sym} 4580 200 0 0 {name=l53 sig_type=std_logic lab=vss}
T {2 units in series} 4640 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4600 280 0 0 {name=RR2B L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 250 2 0 {name=l54 sig_type=std_logic lab=rm20}
C {lab_pin.sym} 4600 310 2 0 {name=l55 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 4580 280 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1000 0 0 {name=MSR2 L=0.15 W=160 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 970 2 0 {name=l57 sig_type=std_logic lab=tap}
C {lab_pin.sym} 4620 1030 2 0 {name=l58 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 4580 1000 0 0 {name=l59 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 4620 1000 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {160 um, nf 4: four times bit 0} 4660 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 200 0 0 {name=RR3A L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4900 170 2 0 {name=l61 sig_type=std_logic lab=rep}
C {lab_pin.sym} 4900 230 2 0 {name=l62 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 4880 200 0 0 {name=l63 sig_type=std_logic lab=vss}
T {one unit} 4940 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1000 0 0 {name=MSR3 L=0.15 W=320 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 970 2 0 {name=l64 sig_type=std_logic lab=tap}
C {lab_pin.sym} 4920 1030 2 0 {name=l65 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 4880 1000 0 0 {name=l66 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 4920 1000 2 0 {name=l67 sig_type=std_logic lab=vdd}
T {320 um, nf 8: eight times bit 0} 4960 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 5200 200 0 0 {name=RR4A L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 5200 170 2 0 {name=l68 sig_type=std_logic lab=rep}
C {lab_pin.sym} 5200 230 2 0 {name=l69 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 5180 200 0 0 {name=l70 sig_type=std_logic lab=vss}
T {two units in parallel} 5240 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 5300 200 0 0 {name=RR4B L=4.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 5300 170 2 0 {name=l71 sig_type=std_logic lab=rep}
C {lab_pin.sym} 5300 230 2 0 {name=l72 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 5280 200 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1000 0 0 {name=MSR4 L=0.15 W=640 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 970 2 0 {name=l74 sig_type=std_logic lab=tap}
C {lab_pin.sym} 5220 1030 2 0 {name=l75 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 5180 1000 0 0 {name=l76 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 5220 1000 2 0 {name=l77 sig_type=std_logic lab=vdd}
T {640 um, nf 16: sixteen times bit 0} 5260 990 0 0 0.3 0.3 {}
