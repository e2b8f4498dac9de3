import re
import subprocess
import sys

import numpy as np
import pytest

from stoic.eye import measure
from stoic.prbs import prbs7

RATE = 6e9
UNIT = 1 / RATE
START = 1e-9
COUNT = 260
SKIP = 8
TAU = 0.4 * UNIT


def low_pass(bits, amplitude=0.2, latency=0.25 * UNIT, tau=TAU, seed=1):
    """NRZ of +-amplitude through a first-order low-pass, on a jittered time grid.

    The grid holds every bit edge, as ngspice's does at source corners.

    Returns the waveform and the exact output at the end of every bit.
    """
    levels = np.where(bits == 1, amplitude, -amplitude)
    decay = np.exp(-UNIT / tau)
    ends = np.empty(len(bits))
    previous = 0.0
    for k, level in enumerate(levels):
        previous = level + (previous - level) * decay
        ends[k] = previous
    starts = np.concatenate([[0.0], ends[:-1]])

    stop = START + latency + (len(bits) + 3) * UNIT
    rng = np.random.default_rng(seed)
    edge = START + latency
    corners = edge + np.arange(len(bits) + 1) * UNIT
    t = np.sort(np.concatenate([[0.0, stop], corners,
                                rng.uniform(0, stop, int(stop / UNIT * 200))]))
    k = np.clip(np.floor((t - edge) / UNIT).astype(int), 0, len(bits) - 1)
    v = levels[k] + (starts[k] - levels[k]) * np.exp(-(t - edge - k * UNIT) / tau)
    v[t < edge] = 0.0
    return t, v, ends


def analytic_eye(bits, ends):
    kept = bits[SKIP:] == 1
    return ends[SKIP:][kept].min() - ends[SKIP:][~kept].max()


@pytest.mark.parametrize("latency", [0.25, 1.5])
def test_low_pass_eye(latency):
    bits = prbs7(COUNT)
    t, v, ends = low_pass(bits, latency=latency * UNIT)
    eye, errors, delay = measure(t, v, bits, RATE, START, SKIP)
    assert eye == pytest.approx(analytic_eye(bits, ends), rel=0.02)
    assert errors == 0
    # widest opening at the end of the bit for a first-order low-pass
    assert delay == pytest.approx((latency + 1) * UNIT, abs=UNIT / 64 + 1e-15)


def test_amplitude_doubled():
    bits = prbs7(COUNT)
    single = measure(*low_pass(bits, 0.2)[:2], bits, RATE, START, SKIP)[0]
    double = measure(*low_pass(bits, 0.4)[:2], bits, RATE, START, SKIP)[0]
    assert double / single == pytest.approx(2, rel=0.01)


def test_inverted():
    bits = prbs7(COUNT)
    t, v, _ = low_pass(bits)
    eye, errors, _ = measure(t, -v, bits, RATE, START, SKIP)
    assert eye < 0
    assert errors > 0


def test_single_flipped_bit():
    bits = prbs7(COUNT)
    t, v, _ = low_pass(bits)
    sent = bits.copy()
    assert sent[127:134].all()
    sent[130] = 0
    assert measure(t, v, sent, RATE, START, SKIP)[1] == 1


def test_short_waveform():
    bits = prbs7(COUNT)
    t, v, _ = low_pass(bits)
    end = START + (COUNT + 2) * UNIT
    with pytest.raises(ValueError, match="covers"):
        measure(t[t < end], v[t < end], bits, RATE, START, SKIP)
    late = t > START + SKIP * UNIT + 1e-12
    with pytest.raises(ValueError, match="covers"):
        measure(t[late], v[late], bits, RATE, START, SKIP)


def write_wrdata(path, t, v):
    lines = [" time            vout"] + [f" {x:.8e} {y: .8e}" for x, y in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def run_cli(path, *extra):
    command = [sys.executable, "-m", "stoic.eye", str(path), "--rate", str(RATE),
               "--start", str(START), "--bits", str(COUNT), "--skip", str(SKIP), *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def read_figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    eye = re.fullmatch(r"eye_mv = (-?\d+\.\d+)", lines[0])
    errors = re.fullmatch(r"bit_errors = (\d+)", lines[1])
    assert eye and errors, result.stdout
    return float(eye.group(1)), int(errors.group(1))


def test_cli(tmp_path):
    bits = prbs7(COUNT)
    t, v, ends = low_pass(bits)
    path = tmp_path / "eye.txt"
    write_wrdata(path, t, v)
    picture = tmp_path / "eye.png"
    eye_mv, errors = read_figures(run_cli(path, "--plot", str(picture)))
    assert eye_mv == pytest.approx(analytic_eye(bits, ends) * 1e3, rel=0.02)
    assert errors == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100_000


@pytest.mark.parametrize("text", [
    "",
    " 0.0 0.0\n 1.0e-9 0.1\n",
    " time  vout  other\n 0.0 0.0 0.0\n 1.0e-9 0.1 0.0\n",
    " time  vout\n 0.0 0.0\n 1.0e-9 nonsense\n",
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "eye.txt"
    path.write_text(text)
    result = run_cli(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "stoic.eye" in result.stderr


def test_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""


DECK = """eye round trip
.include source.inc
r1 srcp outp 50
r2 srcn outn 50
c1 outp 0 0.6p
c2 outn 0 0.6p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop}
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata in.txt vin
wrdata out.txt vout
.endc
.end
"""


def test_ngspice_round_trip(tmp_path):
    subprocess.run([sys.executable, "-m", "stoic.prbs", "--rate", str(RATE), "--bits",
                    str(COUNT), "--edge", "30e-12", "--swing", "0.2", "--common", "1.1",
                    "--start", str(START), "--out", str(tmp_path / "source.inc")], check=True)
    stop = START + (COUNT + 3) * UNIT
    (tmp_path / "bench.cir").write_text(DECK.format(stop=f"{stop:.6g}"))
    subprocess.run(["ngspice", "-b", "bench.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=300)

    # the source itself has flat tops at +-200 mV differential
    assert read_figures(run_cli(tmp_path / "in.txt")) == (400.0, 0)
    eye_mv, errors = read_figures(run_cli(tmp_path / "out.txt"))
    assert errors == 0
    assert 300 < eye_mv < 400
