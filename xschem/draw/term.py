import sys; sys.path.insert(0, __import__("os").path.dirname(__file__))
from sch import Sch
UNIT_L, FIX_L, WU = 4.4, 4.93, 40

def slice_devices(s, x0, t, side, copies, fixed_names, gbs="gb", replica=False, rx_l=None):
    """one leg (copies slices) or the replica (one slice); side labels the internal nets"""
    v = f"[{copies-1}:0]" if copies > 1 else ""
    y = 0
    def vec(n):
        return f"{n}{v}"
    # fixed branch
    if replica:
        s.res(x0, y, "0p69", f"RF{side}[3:0]", FIX_L, t, "tap", "vss", "fixed branch, four of the leg's five units")
        s.res(x0 + 120, y, "0p69", f"RX{side}", rx_l, t, "tap", "vss", "fifth unit: half an LSB weaker, less the mean switch error")
    else:
        n = 5 * copies
        s.res(x0, y, "0p69", f"RF{side}[{n-1}:0]", FIX_L, t, "tap", "vss", "fixed branch, five units a slice, no switch: holds range at ss, -40 C")
    y += 200
    # binary branches
    chains = {0: 8, 1: 4, 2: 2, 3: 1}
    for bit in range(5):
        xb = x0 + 300 * bit
        drain = vec(f"d{side}{bit}")
        if bit == 4:
            s.res(xb, y, "0p69", f"R{side}4A{v}", UNIT_L, t, drain, "vss", "two units in parallel")
            s.res(xb + 100, y, "0p69", f"R{side}4B{v}", UNIT_L, t, drain, "vss")
        else:
            prev = t
            for k in range(chains[bit]):
                nxt = drain if k == chains[bit] - 1 else vec(f"m{side}{bit}{k}")
                s.res(xb, y + 80 * k, "0p69", f"R{side}{bit}{chr(65+k)}{v}", UNIT_L, prev, nxt, "vss",
                      f"{chains[bit]} units in series" if k == 0 else None)
                prev = nxt
        w = WU * 2 ** bit
        s.mos(xb, y + 800, "pfet_01v8", f"MS{side}{bit}{v}", w, 0.15, 2 ** bit, drain, f"{gbs}{bit}", "tap", "vdd",
              f"{w} um: 2% of its branch at tt, 14% at ss, -40 C, 1.98 V" if bit == 0 else None)

kind = sys.argv[2]
s = Sch()
if kind == "term":
    s.pins(-500, -300, [("iopin", "tp"), ("iopin", "tn"), ("iopin", "tap"), ("iopin", "vdd"), ("iopin", "vss")]
           + [("ipin", f"gb{b}") for b in (4, 3, 2, 1, 0)])
    s.text(-500, -400, "termination, two legs of eight slices", 0.5)
    slice_devices(s, 0, "tp", "P", 8, None)
    slice_devices(s, 2000, "tn", "N", 8, None)
    s.cap(-300, 600, "CWP", "15f", "tp", "vss", "wire load, coil to leg")
    s.cap(-200, 600, "CWN", "15f", "tn", "vss", "wire load")
else:
    s.pins(-500, -300, [("iopin", "rep"), ("iopin", "tap"), ("iopin", "vdd"), ("iopin", "vss")]
           + [("ipin", f"gb{b}") for b in (4, 3, 2, 1, 0)])
    s.text(-500, -400, "replica slice", 0.5)
    slice_devices(s, 0, "rep", "", 1, None, replica=True, rx_l=sys.argv[3])
    s.mim(-300, 600, "CR", 22, 22, "rep", "vss", "1 pF: stands for the ext pin")
    s.cap(-200, 600, "CW", "20f", "rep", "vss", "wire load")
s.save(sys.argv[1], "term.py")
