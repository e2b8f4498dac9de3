v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {stoic_tcoil.sym} 0 0 0 0 {name=x1}
C {stoic_esd.sym} 300 0 0 0 {name=x2}
C {stoic_term.sym} 600 0 0 0 {name=x3}
C {stoic_comp.sym} 1000 0 0 0 {name=x4}
C {stoic_cml.sym} 1300 0 0 0 {name=x5}
C {iopin.sym} -80 0 0 0 {name=p1 lab=tcoil_a}
C {iopin.sym} 0 -50 0 0 {name=p2 lab=tcoil_ct}
C {iopin.sym} 80 0 0 1 {name=p3 lab=tcoil_b}
C {iopin.sym} 0 50 0 0 {name=p4 lab=tcoil_vss}
C {iopin.sym} 230 0 0 0 {name=p5 lab=esd_io}
C {iopin.sym} 300 -50 0 0 {name=p6 lab=esd_vdd}
C {iopin.sym} 300 50 0 0 {name=p7 lab=esd_vss}
C {iopin.sym} 700 -30 0 1 {name=p8 lab=term_tp}
C {iopin.sym} 700 -10 0 1 {name=p9 lab=term_tn}
C {iopin.sym} 700 10 0 1 {name=p10 lab=term_rep}
C {iopin.sym} 700 30 0 1 {name=p11 lab=term_tap}
C {iopin.sym} 600 -150 0 0 {name=p12 lab=term_vdd}
C {iopin.sym} 600 150 0 0 {name=p13 lab=term_vss}
C {ipin.sym} 500 -110 0 0 {name=p14 lab=term_gb4}
C {ipin.sym} 500 -90 0 0 {name=p15 lab=term_gb3}
C {ipin.sym} 500 -70 0 0 {name=p16 lab=term_gb2}
C {ipin.sym} 500 -50 0 0 {name=p17 lab=term_gb1}
C {ipin.sym} 500 -30 0 0 {name=p18 lab=term_gb0}
C {ipin.sym} 500 30 0 0 {name=p33 lab=term_rb4}
C {ipin.sym} 500 50 0 0 {name=p34 lab=term_rb3}
C {ipin.sym} 500 70 0 0 {name=p35 lab=term_rb2}
C {ipin.sym} 500 90 0 0 {name=p36 lab=term_rb1}
C {ipin.sym} 500 110 0 0 {name=p37 lab=term_rb0}
C {ipin.sym} 920 -20 0 0 {name=p19 lab=comp_inp}
C {ipin.sym} 920 0 0 0 {name=p20 lab=comp_inn}
C {ipin.sym} 920 30 0 0 {name=p21 lab=comp_clk}
C {opin.sym} 1080 -20 0 1 {name=p22 lab=comp_q}
C {opin.sym} 1080 20 0 1 {name=p23 lab=comp_qb}
C {iopin.sym} 1000 -70 0 0 {name=p24 lab=comp_vdd}
C {iopin.sym} 1000 70 0 0 {name=p25 lab=comp_vss}
C {ipin.sym} 1220 -20 0 0 {name=p26 lab=cml_inp}
C {ipin.sym} 1220 0 0 0 {name=p27 lab=cml_inn}
C {opin.sym} 1380 -20 0 1 {name=p28 lab=cml_outp}
C {opin.sym} 1380 0 0 1 {name=p29 lab=cml_outn}
C {iopin.sym} 1220 30 0 0 {name=p30 lab=cml_ibias}
C {ipin.sym} 1220 40 0 0 {name=p33 lab=cml_en}
C {iopin.sym} 1300 -70 0 0 {name=p31 lab=cml_vdd}
C {iopin.sym} 1300 70 0 0 {name=p32 lab=cml_vss}
