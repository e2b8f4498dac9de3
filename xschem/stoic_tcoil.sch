v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -500 -280 0 0 {name=p2 lab=ct}
C {iopin.sym} -500 -260 0 0 {name=p3 lab=b}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=vss}
T {bridged T-coil, lumped model} -500 -400 0 0 0.5 0.5 {}
C {ind.sym} 0 0 0 0 {name=L1 m=1 value=734.1p footprint=1206 device=inductor}
C {lab_pin.sym} 0 -30 2 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 30 2 0 {name=l2 sig_type=std_logic lab=a1}
T {3 R^2 C_L / 8, designed for the fast corners' C_L of 783 fF} 40 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m5.sym} 0 100 0 0 {name=R1 W=12 L=745 model=res_generic_m5 mult=1}
C {lab_pin.sym} 0 70 2 0 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 130 2 0 {name=l4 sig_type=std_logic lab=a2}
T {metal 5, half the 1490 um track, 1.72 ohm at tt} 40 90 0 0 0.3 0.3 {}
C {res.sym} 0 200 0 0 {name=RS1 value=1.551 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 170 2 0 {name=l21 sig_type=std_logic lab=a2}
C {lab_pin.sym} 0 230 2 0 {name=l22 sig_type=std_logic lab=ct}
T {skin loss, Q = 8 at 5 GHz with R1} 40 190 0 0 0.3 0.3 {}
C {ind.sym} 100 200 0 0 {name=LS1 m=1 value=98.7p footprint=1206 device=inductor}
C {lab_pin.sym} 100 170 2 0 {name=l23 sig_type=std_logic lab=a2}
C {lab_pin.sym} 100 230 2 0 {name=l24 sig_type=std_logic lab=ct}
T {bypasses RS1 below 2.5 GHz} 140 190 0 0 0.3 0.3 {}
C {ind.sym} 200 0 0 0 {name=L2 m=1 value=734.1p footprint=1206 device=inductor}
C {lab_pin.sym} 200 -30 2 0 {name=l5 sig_type=std_logic lab=ct}
C {lab_pin.sym} 200 30 2 0 {name=l6 sig_type=std_logic lab=b1}
T {equal halves} 240 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m5.sym} 200 100 0 0 {name=R2 W=12 L=745 model=res_generic_m5 mult=1}
C {lab_pin.sym} 200 70 2 0 {name=l7 sig_type=std_logic lab=b1}
C {lab_pin.sym} 200 130 2 0 {name=l8 sig_type=std_logic lab=b2}
C {res.sym} 200 200 0 0 {name=RS2 value=1.551 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 200 170 2 0 {name=l25 sig_type=std_logic lab=b2}
C {lab_pin.sym} 200 230 2 0 {name=l26 sig_type=std_logic lab=b}
C {ind.sym} 300 200 0 0 {name=LS2 m=1 value=98.7p footprint=1206 device=inductor}
C {lab_pin.sym} 300 170 2 0 {name=l27 sig_type=std_logic lab=b2}
C {lab_pin.sym} 300 230 2 0 {name=l28 sig_type=std_logic lab=b}
C {k.sym} 400 0 0 0 {name=K1 K=0.3333 L1=L1 L2=L2}
T {k = 1/3, coupling of the equal halves} 440 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CB model=cap_mim_m3_1 W=6.41 L=6.41 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 2 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 430 2 0 {name=l10 sig_type=std_logic lab=b}
T {86.0 fF: C_L / 8 less the interwinding} 40 390 0 0 0.3 0.3 {}
C {capa.sym} 200 400 0 0 {name=CIW m=1 value=11.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 370 2 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 430 2 0 {name=l12 sig_type=std_logic lab=b}
T {turn sidewalls and underpasses, estimated} 240 390 0 0 0.3 0.3 {}
C {capa.sym} 400 400 0 0 {name=CSA m=1 value=57.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 370 2 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 400 430 2 0 {name=l14 sig_type=std_logic lab=vss}
T {a quarter of 229 fF metal 5 to substrate} 440 390 0 0 0.3 0.3 {}
C {capa.sym} 500 400 0 0 {name=CSC m=1 value=114.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 370 2 0 {name=l15 sig_type=std_logic lab=ct}
C {lab_pin.sym} 500 430 2 0 {name=l16 sig_type=std_logic lab=vss}
T {half of the substrate capacitance} 540 390 0 0 0.3 0.3 {}
C {capa.sym} 600 400 0 0 {name=CSB m=1 value=57.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 370 2 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 600 430 2 0 {name=l18 sig_type=std_logic lab=vss}
T {a quarter} 640 390 0 0 0.3 0.3 {}
C {capa.sym} 700 400 0 0 {name=CWCT m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 370 2 0 {name=l19 sig_type=std_logic lab=ct}
C {lab_pin.sym} 700 430 2 0 {name=l20 sig_type=std_logic lab=vss}
T {wire load, centre tap to clamps and gain stage} 740 390 0 0 0.3 0.3 {}
