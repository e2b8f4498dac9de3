#!/usr/bin/env python3
"""Draws xschem/stoic_comp.sch from comp_sizes.json."""
import sys

OUT = sys.argv[1]

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = [0]


def label(x, y, net, right):
    label_count[0] += 1
    rot = 2 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{label_count[0]} sig_type=std_logic lab={net}}}")


def text(x, y, words, size=0.25):
    if not words:
        return
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def fmt(value):
    return f"{value:.4g}"


def mos(kind, name, x, y, w, l, nf, d, g, s, b, note):
    per = w / nf
    ad = int((nf + 1) / 2) * per * 0.29
    pd = 2 * int((nf + 1) / 2) * (per + 0.29)
    as_ = int((nf + 2) / 2) * per * 0.29
    ps = 2 * int((nf + 2) / 2) * (per + 0.29)
    lines.append(
        f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={fmt(l)} W={fmt(w)} nf={nf} mult=1\n"
        f"ad={fmt(ad)} pd={fmt(pd)} as={fmt(as_)} ps={fmt(ps)}\n"
        f"nrd={fmt(0.29 / w)} nrs={fmt(0.29 / w)} sa=0 sb=0 sd=0 model={kind} spiceprefix=X}}")
    top, bottom = (d, s) if kind.startswith("nfet") else (s, d)
    label(x + 20, y - 30, top, True)
    label(x + 20, y + 30, bottom, True)
    label(x - 20, y, g, False)
    label(x + 20, y, b, True)
    text(x + 80, y - 10, note)


def mim(name, x, y, w, l, top, bottom, note):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={fmt(w)} L={fmt(l)} MF=1 spiceprefix=X}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)
    text(x + 60, y - 10, note)


def wire_load(name, x, y, value, net, note):
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
    label(x, y - 30, net, True)
    label(x, y + 30, "vss", True)
    text(x + 60, y - 10, note)


# ports, in netlist order
for index, (sym, net) in enumerate([("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("opin", "q"),
                                    ("opin", "qb"), ("iopin", "vdd"), ("iopin", "vss")]):
    lines.append(f"C {{{sym}.sym}} -600 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

text(-600, -520, "StrongARM latch and NAND SR latch", 0.5)

import json, os
P = json.load(open(os.path.join(os.path.dirname(__file__), "comp_sizes.json")))

# strongarm
mos("nfet_01v8", "M0", 0, 600, *P["tail"], "tail", "clk", "vss", "vss", P["tail_note"])
mos("nfet_01v8_lvt", "M1", -300, 400, *P["pair"], "xm", "inp", "tail", "vss", P["pair_note"])
mos("nfet_01v8_lvt", "M2", 300, 400, *P["pair"], "xp", "inn", "tail", "vss", "as M1")
mos("nfet_01v8", "M3", -300, 200, *P["latn"], "outm", "outp", "xm", "vss", P["latn_note"])
mos("nfet_01v8", "M4", 300, 200, *P["latn"], "outp", "outm", "xp", "vss", "as M3")
mos("pfet_01v8", "M5", -300, 0, *P["latp"], "outm", "outp", "vdd", "vdd", P["latp_note"])
mos("pfet_01v8", "M6", 300, 0, *P["latp"], "outp", "outm", "vdd", "vdd", "as M5")
mos("pfet_01v8", "M7", -900, 0, *P["preo"], "outm", "clk", "vdd", "vdd", P["preo_note"])
mos("pfet_01v8", "M8", 900, 0, *P["preo"], "outp", "clk", "vdd", "vdd", "as M7")
mos("pfet_01v8", "M9", -900, 200, *P["prex"], "xm", "clk", "vdd", "vdd", P["prex_note"])
mos("pfet_01v8", "M10", 900, 200, *P["prex"], "xp", "clk", "vdd", "vdd", "as M9")

# input capacitors
mim("C1", -900, 500, *P["mim"], "inp", "vss", P["mim_note"])
mim("C2", -700, 500, *P["mim"], "inp", "vss", "as C1")
mim("C3", 1100, 500, *P["mim"], "inn", "vss", "as C1")
mim("C4", 1300, 500, *P["mim"], "inn", "vss", "as C1")

# buffers
B0 = 1700
mos("pfet_01v8", "M19", B0, 0, *P["inv1p"], "outmb", "outm", "vdd", "vdd", P["inv1_note"])
mos("nfet_01v8", "M20", B0, 200, *P["inv1n"], "outmb", "outm", "vss", "vss", "strong nfet, pulls the threshold down")
mos("pfet_01v8", "M21", B0 + 300, 0, *P["inv2p"], "setb", "outmb", "vdd", "vdd", P["inv2_note"])
mos("nfet_01v8", "M22", B0 + 300, 200, *P["inv2n"], "setb", "outmb", "vss", "vss", "weak nfet, pushes the threshold up")
mos("pfet_01v8", "M23", B0, 500, *P["inv1p"], "outpb", "outp", "vdd", "vdd", "as M19")
mos("nfet_01v8", "M24", B0, 700, *P["inv1n"], "outpb", "outp", "vss", "vss", "as M20")
mos("pfet_01v8", "M25", B0 + 300, 500, *P["inv2p"], "resetb", "outpb", "vdd", "vdd", "as M21")
mos("nfet_01v8", "M26", B0 + 300, 700, *P["inv2n"], "resetb", "outpb", "vss", "vss", "as M22")

# sr latch
X0 = 2500
mos("pfet_01v8", "M11", X0, 0, *P["srp"], "q", "setb", "vdd", "vdd", P["srp_note"])
mos("pfet_01v8", "M12", X0 + 300, 0, *P["srp"], "q", "qb", "vdd", "vdd", "as M11")
mos("nfet_01v8", "M13", X0, 200, *P["srn"], "q", "setb", "sq", "vss", P["srn_note"])
mos("nfet_01v8", "M14", X0, 400, *P["srn"], "sq", "qb", "vss", "vss", "as M13")
mos("pfet_01v8", "M15", X0 + 900, 0, *P["srp"], "qb", "resetb", "vdd", "vdd", "as M11")
mos("pfet_01v8", "M16", X0 + 1200, 0, *P["srp"], "qb", "q", "vdd", "vdd", "as M11")
mos("nfet_01v8", "M17", X0 + 900, 200, *P["srn"], "qb", "resetb", "sqb", "vss", "as M13")
mos("nfet_01v8", "M18", X0 + 900, 400, *P["srn"], "sqb", "q", "vss", "vss", "as M13")

# wire loads
Y0 = 800
for index, (net, value) in enumerate(P["wires"]):
    wire_load(f"CW{index + 1}", -900 + 250 * index, Y0, value, net, "")
text(-900, Y0 + 80, P["wire_note"])

text(-600, -500, "drawn by xschem/draw/comp.py", 0.4)
open(OUT, "w").write("\n".join(lines) + "\n")
