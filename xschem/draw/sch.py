"""xschem schematic text: devices with net labels on their pins."""
PR = "sky130_fd_pr/"
HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sch:
    def __init__(self):
        self.lines = [HDR.rstrip("\n")]
        self.n = 0
    def lab(self, x, y, net, rot=0):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{self.n} sig_type=std_logic lab={net}}}")
    def text(self, x, y, s, size=0.3):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
    def mos(self, x, y, model, name, W, L, nf, d, g, s, b, note=None):
        sym = model
        nfs = nf
        props = (f"name={name} L={L} W={W} nf={nf} mult=1\n"
                 "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                 "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                 f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model={model} spiceprefix=X")
        self.lines.append(f"C {{{PR}{sym}.sym}} {x} {y} 0 0 {{{props}}}")
        top, bot = (d, s) if model.startswith("nfet") else (s, d)
        self.lab(x + 20, y - 30, top, 2)
        self.lab(x + 20, y + 30, bot, 2)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y, b, 2)
        if note:
            self.text(x + 60, y - 10, note)
    def two_pin(self, x, y, symbol, props, top, bottom, note=None):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{props}}}")
        self.lab(x, y - 30, top, 2)
        self.lab(x, y + 30, bottom, 2)
        if note:
            self.text(x + 40, y - 10, note)

    def res(self, x, y, width, name, L, p, m, sub, note=None, mult=1):
        props = f"name={name} L={L} model=res_high_po_{width} spiceprefix=X mult={mult}"
        self.lines.append(f"C {{{PR}res_high_po_{width}.sym}} {x} {y} 0 0 {{{props}}}")
        self.lab(x, y - 30, p, 2)
        self.lab(x, y + 30, m, 2)
        self.lab(x - 20, y, sub)
        if note:
            self.text(x + 40, y - 10, note)

    def mim(self, x, y, name, W, L, top, bot, note=None, mf=1):
        self.two_pin(x, y, f"{PR}cap_mim_m3_1.sym", f"name={name} model=cap_mim_m3_1 W={W} L={L} MF={mf} spiceprefix=X", top, bot, note)

    def cap(self, x, y, name, value, p, m, note=None):
        self.two_pin(x, y, "capa.sym", f'name={name} m=1 value={value} footprint=1206 device="ceramic capacitor"', p, m, note)

    def res_ideal(self, x, y, name, value, p, m, note=None):
        self.two_pin(x, y, "res.sym", f"name={name} value={value} footprint=1206 device=resistor m=1", p, m, note)

    def ind(self, x, y, name, value, p, m, note=None):
        self.two_pin(x, y, "ind.sym", f"name={name} m=1 value={value} footprint=1206 device=inductor", p, m, note)

    def pins(self, x, y, ports):
        for k, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} {x} {y + 20 * k} 0 0 {{name=p{k + 1} lab={net}}}")
    def raw(self, line):
        self.lines.append(line)
    def save(self, path, script):
        self.text(-500, -500, f"drawn by xschem/draw/{script}", 0.4)
        open(path, "w").write("\n".join(self.lines) + "\n")
