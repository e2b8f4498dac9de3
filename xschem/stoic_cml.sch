v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
T {CML gain stage} -400 -380 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -200 0 0 {name=RLN[3:0] L=2.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -170 2 0 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {four 800 ohm legs: 200 ohm load, gain >3 dB at ff_hot} 40 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -200 0 0 {name=RLP[3:0] L=2.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -170 2 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=52 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 30 2 0 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 0 2 0 {name=l10 sig_type=std_logic lab=vss}
T {52 um: 92 fF with Miller at 2 mA} 60 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=52 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 30 2 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 0 2 0 {name=l14 sig_type=std_logic lab=vss}
T {as M1} 460 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MT L=0.5 W=480 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 2 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 230 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 200 2 0 {name=l18 sig_type=std_logic lab=vss}
T {2.0 mA tail, 20 x MB, wide for 100 mV headroom at ss_cold} 260 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MB L=0.5 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 2 0 {name=l19 sig_type=std_logic lab=ref}
C {lab_pin.sym} -180 230 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 200 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 200 2 0 {name=l22 sig_type=std_logic lab=vss}
T {100 uA reference, drain at the tail voltage} -140 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=MRP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -30 2 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -780 30 2 0 {name=l24 sig_type=std_logic lab=ref}
C {lab_pin.sym} -820 0 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -780 0 2 0 {name=l26 sig_type=std_logic lab=vss}
T {replica of M1, 4 um to offset its lower drain voltage} -740 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MRN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 2 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 30 2 0 {name=l28 sig_type=std_logic lab=ref}
C {lab_pin.sym} -220 0 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 0 2 0 {name=l30 sig_type=std_logic lab=vss}
T {as MRP} -140 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 200 0 0 {name=MK L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 170 2 0 {name=l80 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -780 230 2 0 {name=l81 sig_type=std_logic lab=ref}
C {lab_pin.sym} -820 200 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -780 200 2 0 {name=l83 sig_type=std_logic lab=vss}
T {bounds ibias while the inputs are low, nA in use} -740 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 400 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 370 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 430 2 0 {name=l85 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -820 400 0 0 {name=l86 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 400 2 0 {name=l87 sig_type=std_logic lab=vdd}
T {inverts en, twice MEN for even edges, MPD's gate its only load} -740 390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 600 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 570 2 0 {name=l88 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -780 630 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 600 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 600 2 0 {name=l91 sig_type=std_logic lab=vss}
T {minimum width} -740 590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 2 0 {name=l92 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 430 2 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 400 0 0 {name=l94 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -180 400 2 0 {name=l95 sig_type=std_logic lab=vss}
T {mirror off with en low, 1 um: ibias near 0.1 V if 100 uA outlasts en} -140 390 0 0 0.3 0.3 {}
