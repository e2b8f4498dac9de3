import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from stoic import sparams  # noqa: E402

SEARCH = """\
* power-up search
.include {header}
.include {netlist}
.include {rx}
.include {fixture}
.include {calibration}
.include {idle}
.param vload={vload}
cpadp padp 0 50f
cpadn padn 0 50f
xdut padp padn outp outn vdd 0 vtap ibias rep ext cal_clk rst_n en track done cal_on code4 code3 code2 code1 code0 tp tn stoic_rx
xload outp outn loadp loadn ibias_load vload vload 0 stoic_cml
.tran 50p 260n 0 250p
.meas tran code find par('(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4))/v(vdd)') at=255n
.meas tran done_level find par('v(done)/v(vdd)') at=255n
.end
"""

# the two pads' 50 ohm ports, shared with the model bench so that both see the same source
PAD_PORTS = """\
* 50 ohm ports, biased at the tap as the charged coupling capacitors are
vs1 s1 0 dc 1.1 ac 1
rs1 s1 s1p 50
vi1 s1p padp 0
vs2 s2 0 dc 1.1 ac 0
rs2 s2 s2p 50
vi2 s2p padn 0
cpadp padp 0 50f
cpadn padn 0 50f
"""

PORTS = """\
* ports at the found code
.include {header}
.include {netlist}
.include {rx}
.include {fixture}
.include {calibration}
.include {idle}
.param vload={vload}

* comparator idle: cal_clk and the calibration currents sit at their t = 0 levels
vcmp_en cmp_en 0 0
{code_sources}

""" + PAD_PORTS + """
xcore padp padn outp outn vdd 0 vtap ibias en rep ext cal_clk cmp_en cmp
+ rcode4 rcode3 rcode2 rcode1 rcode0 code4 code3 code2 code1 code0 tp tn stoic_rx_core
xload outp outn loadp loadn ibias_load vload vload 0 stoic_cml

.control
set wr_singlescale
set wr_vecnames
{runs}.endc
.end
"""

# one .ac run with port k driven and the other held by its source
PORT_RUN = """\
alter vs{k} acmag = 1
alter vs{other} acmag = 0
ac dec 40 50meg 50g
let vp{k} = v(padp)
let vn{k} = v(padn)
let ip{k} = i(vi1)
let in{k} = i(vi2)
let vo{k} = v(outp) - v(outn)
wrdata port{k}.txt vp{k} vn{k} ip{k} in{k} vo{k}
"""


def ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error|simulation interrupted", done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed on {name}; see {folder / name}.log")
    return done.stdout


def measure(text, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise SystemExit(f"no {name} in the ngspice output")
    return float(found[1])


def read_ports(folder):
    """Frequencies and the two port runs that PORT_RUN writes."""
    freq, first = sparams.read_wrdata(folder / "port1.txt", 5)
    other, second = sparams.read_wrdata(folder / "port2.txt", 5)
    if not np.array_equal(freq, other):
        raise SystemExit(f"{folder}: the two port runs have different frequencies")
    return freq, first, second


def deck_names(folder):
    """Files and values that SEARCH and PORTS take, with stoic_rx copied into the run folder."""
    rx = (ROOT / "spice/stoic_rx.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "stoic_rx.spice").write_text(rx)
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "rx": folder / "stoic_rx.spice", "fixture": ROOT / "benches/rx_bench.inc",
            "calibration": ROOT / "benches/rx_cal.inc", "idle": ROOT / "benches/rx_idle.inc",
            "vload": os.environ["SIGNOFF_VLOAD"]}


def power_up_code(folder, names):
    searched = ngspice(SEARCH.format(**names), folder, "search")
    code = round(measure(searched, "code"))
    if measure(searched, "done_level") < 0.9 or not 0 <= code <= 31:
        raise SystemExit("the power-up search did not finish")
    return code


def code_sources(code):
    """Sources that hold the legs' and the replica's code pins at a fixed code, for PORTS."""
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {{vdd*{(code >> bit) & 1}}}"
                     for name in ("code", "rcode") for bit in range(5))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = deck_names(folder)
    code = power_up_code(folder, names)

    runs = "".join(PORT_RUN.format(k=k, other=3 - k) for k in (1, 2))
    ngspice(PORTS.format(code_sources=code_sources(code), runs=runs, **names), folder, "ports")

    freq, first, second = read_ports(folder)
    worst, gain, bandwidth = sparams.pad_figures(freq, first, second)
    resistance = {at: sparams.real_zdd(freq, first, second, at) for at in (50e6, 3e9, 5e9)}
    conversion = sparams.pad_conversion(freq, first, second)

    print(f"code = {code}")
    print(f"sdd11_db = {worst:.3f}")
    print(f"gain_db = {gain:.3f}")
    print(f"bw_ghz = {bandwidth / 1e9:.4f}")
    print(f"zdd_50m_ohm = {resistance[50e6]:.2f}")
    print(f"zdd_3g_ohm = {resistance[3e9]:.2f}")
    print(f"zdd_5g_ohm = {resistance[5e9]:.2f}")
    print(f"scd11_db = {conversion:.2f}")


if __name__ == "__main__":
    main()
