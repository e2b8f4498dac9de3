import subprocess
from pathlib import Path

import numpy as np
import pytest

from stoic import fit
from stoic.sparams import read_table, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/model"

LEG = {"code": 13, "g_fixed": 14.2e-3, "c_end": 180e-15}
for _bit, _g in enumerate([0.41e-3, 0.79e-3, 1.63e-3, 3.1e-3, 6.4e-3]):
    LEG.update({f"g{_bit}": _g, f"s{_bit}": 0.04 + 0.01 * _bit, f"cj{_bit}": 0.45e-9 * _g})

COIL = {"l": 644e-12, "k": 0.333, "r": 1.5, "r_skin": 1.4, "l_skin": 89e-12, "c_bridge": 86e-15,
        "c_a": 52e-15, "c_ct": 145e-15, "c_b": 61e-15, "c_clamp": 438e-15}


def card(name, kind, values):
    return f".model {name} {kind} " + " ".join(f"{key}={value:.9g}" for key, value in values.items())


def run(tmp_path, deck):
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in output, output


def load(*names):
    paths = [OSDI / f"{name}.osdi" for name in names]
    for path in paths:
        assert path.is_file(), f"{path} is missing; make model builds it"
    return "".join(f"pre_osdi {path}\n" for path in paths)


def test_leg_matches_fit(tmp_path):
    deck = f"""leg against the fit's equations
{card("leg", "stoic_leg", LEG)}
vdd vdd 0 1.8
vtap tap 0 1.1
itest tap t dc 1m ac 1
nleg t tap vdd 0 leg
.control
{load("stoic_leg")}set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ohm = (v(t) - 1.1)/1m
echo "ohm $&ohm" > dc.txt
ac dec 10 100meg 20g
let z = v(t)
wrdata ac.txt z
.endc
.end
"""
    run(tmp_path, deck)
    ohm = float((tmp_path / "dc.txt").read_text().split()[1])
    conductance = LEG["g_fixed"] + sum(LEG[f"g{bit}"] / (1 + LEG[f"s{bit}"]) for bit in range(5)
                                       if (LEG["code"] >> bit) & 1)
    assert ohm == pytest.approx(1 / conductance, rel=1e-5)
    freq, z = read_wrdata(tmp_path / "ac.txt", 1)
    assert np.allclose(z[:, 0], 1 / fit.leg_admittance(freq, LEG["code"], LEG), rtol=1e-6)


def test_coil_matches_fit(tmp_path):
    lines = [card("coil", "stoic_coil", dict(COIL, c_clamp=0))]
    vectors = []
    for k, driven in enumerate(("a", "ct", "b")):
        for node in ("a", "ct", "b"):
            lines.append(f"v{node}{k} {node}{k} 0 dc 0 ac {1 if node == driven else 0}")
        lines.append(f"n{k} a{k} ct{k} b{k} 0 coil")
        vectors += [f"i(v{node}{k})" for node in ("a", "ct", "b")]
    deck = "\n".join(["coil against the fit's equations"] + lines + [
        ".control", load("stoic_coil") + "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "ac dec 10 100meg 20g", f"wrdata coil.txt {' '.join(vectors)}", ".endc", ".end", ""])
    run(tmp_path, deck)
    freq, data = read_wrdata(tmp_path / "coil.txt", 9)
    # a source's current runs into its positive node, so the network draws the negative
    y = -data.reshape(len(freq), 3, 3).transpose(0, 2, 1)
    assert np.allclose(y, fit.coil_admittance(freq, COIL), rtol=1e-6, atol=1e-12)


def test_coil_matches_native_inductors(tmp_path):
    # the coupled halves as ngspice's own L and K, against the Verilog-A, in .ac and transient
    deck = f"""coupled halves, Verilog-A against ngspice's inductors
{card("coil", "stoic_coil", COIL)}
vs s 0 dc 1.1 ac 1 pulse(1.0 1.2 0.1n 30p 30p 1n 2n)
rs s a 50
l1 a a1 {COIL["l"]}
r1 a1 a3 {COIL["r"]}
rskin1 a3 ct {COIL["r_skin"]}
lskin1 a3 ct {COIL["l_skin"]}
l2 ct b1 {COIL["l"]}
r2 b1 b3 {COIL["r"]}
rskin2 b3 b {COIL["r_skin"]}
lskin2 b3 b {COIL["l_skin"]}
k1 l1 l2 {COIL["k"]}
cb a b {COIL["c_bridge"]}
ca a 0 {COIL["c_a"]}
cct ct 0 {COIL["c_ct"] + COIL["c_clamp"]}
cbb b 0 {COIL["c_b"]}
rb b 0 50
vs2 s2 0 dc 1.1 ac 1 pulse(1.0 1.2 0.1n 30p 30p 1n 2n)
rs2 s2 a2 50
ncoil a2 ct2 b2 0 coil
rb2 b2 0 50
.control
{load("stoic_coil")}set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100meg 20g
let native = v(ct)
let model = v(ct2)
wrdata ac.txt native model
tran 1p 3n
let native = v(ct)
let model = v(ct2)
wrdata tran.txt native model
.endc
.end
"""
    run(tmp_path, deck)
    _, data = read_wrdata(tmp_path / "ac.txt", 2)
    assert np.allclose(data[:, 1], data[:, 0], rtol=1e-6, atol=1e-9)
    _, table = read_table(tmp_path / "tran.txt", "time", 3)
    assert np.ptp(table[:, 1]) > 0.1
    assert np.abs(table[:, 2] - table[:, 1]).max() < 1e-6


def test_gain_stage(tmp_path):
    values = {"gain": 2.04, "pole": 5.36e9, "r_out": 181.0, "c_in": 98.7e-15, "i_tail": 2.0e-3}
    deck = f"""gain stage model
{card("gain", "stoic_gain", values)}
vdd vdd 0 1.8
vp inp 0 dc 1.1 ac 0.5
vn inn 0 dc 1.1 ac -0.5
ngain inp inn outp outn vdd 0 gain
.control
{load("stoic_gain")}set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(outp)
echo "level $&level" > dc.txt
ac dec 20 10meg 40g
let h = v(outp) - v(outn)
let y = -i(vp)/v(inp)
wrdata ac.txt h y
.endc
.end
"""
    run(tmp_path, deck)
    level = float((tmp_path / "dc.txt").read_text().split()[1])
    assert level == pytest.approx(1.8 - 181.0 * 1e-3, rel=1e-6)
    freq, data = read_wrdata(tmp_path / "ac.txt", 2)
    p = fit.fit_gain(freq, data[:, 0], np.full(len(freq), 2 * 181.0), data[:, 1], 2.0e-3)
    assert p["gain"] == pytest.approx(2.04, rel=1e-4)
    assert p["pole"] == pytest.approx(5.36e9, rel=0.01)
    assert p["c_in"] == pytest.approx(98.7e-15, rel=1e-6)
