import sys; sys.path.insert(0, __import__("os").path.dirname(__file__))
from sch import Sch
s = Sch()
s.pins(-300, -200, [("iopin", "io"), ("iopin", "vdd"), ("iopin", "vss")])
s.text(-300, -280, "ESD clamp pair", 0.5)
s.mos(0, 0, "nfet_01v8", "MN", 360, 0.18, 36, "io", "vss", "vss", "vss",
      "gate-grounded, 1.33 A HBM peak at 4 mA/um; L=0.18 for even snapback")
s.mos(0, 200, "pfet_01v8", "MP", 360, 0.18, 36, "io", "vdd", "vdd", "vdd",
      "gate-tied, drain diode to vdd carries the positive zap")
s.cap(400, 100, "CW", "10f", "io", "vss", "wire load, pad to clamps")
s.save(sys.argv[1], "esd.py")
