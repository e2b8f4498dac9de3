import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from stoic.eye import centre, measure, settled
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


def trapezoid(bits, amplitude, rise, fall, latency, offset=0.0):
    """NRZ with linear edges of their own duration, each starting at its bit edge plus latency."""
    levels = np.where(bits == 1, amplitude, -amplitude) + offset
    edge = START + latency
    t = [0.0, edge]
    v = [levels[0], levels[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            ramp = rise if bits[k] else fall
            t += [edge + k * UNIT, edge + k * UNIT + ramp]
            v += [levels[k - 1], levels[k]]
    t.append(edge + (len(bits) + 3) * UNIT)
    v.append(levels[-1])
    return np.array(t), np.array(v)


def test_phase_rule_with_unequal_edges():
    # fast rises and slow falls: the ones are settled long before the zeros
    bits = prbs7(COUNT)
    t, v = trapezoid(bits, 0.2, 0.1 * UNIT, 0.6 * UNIT, 0.25 * UNIT)
    eye, errors, delay = measure(t, v, bits, RATE, START, SKIP)
    assert eye == pytest.approx(0.4, rel=1e-6)
    assert errors == 0
    assert 0.85 * UNIT - 1e-15 <= delay <= 1.25 * UNIT + 1e-15


@pytest.mark.parametrize("rise, fall, offset", [(0.1, 0.6, 0.0), (0.6, 0.1, 0.0), (0.3, 0.3, 0.05)])
def test_centre_between_crossings(rise, fall, offset):
    bits = prbs7(COUNT)
    amplitude = 0.2
    t, v = trapezoid(bits, amplitude, rise * UNIT, fall * UNIT, 0.25 * UNIT, offset)
    eye, _, delay = measure(t, v, bits, RATE, START, SKIP)

    # crossing of zero on each edge of the measured bits, from the ramp's own line
    sent = bits[SKIP - 1:]
    crossings = []
    for k in range(1, len(sent)):
        if sent[k] != sent[k - 1]:
            ramp = rise if sent[k] else fall
            share = (amplitude + (offset if not sent[k] else -offset)) / (2 * amplitude)
            crossings.append(0.25 + share * ramp)
    expected = np.mean(crossings) + 0.5
    eye_centre, delay_centre = centre(t, v, bits, RATE, START, SKIP, delay)
    assert (delay_centre / UNIT - expected + 0.5) % 1 - 0.5 == pytest.approx(0, abs=1e-6)
    assert abs(delay_centre - delay) <= UNIT / 2
    assert eye_centre <= eye + 1e-9


def test_centre_of_low_pass_lies_before_the_best_phase():
    bits = prbs7(COUNT)
    t, v, _ = low_pass(bits, latency=0.25 * UNIT)
    eye, _, delay = measure(t, v, bits, RATE, START, SKIP)
    eye_centre, delay_centre = centre(t, v, bits, RATE, START, SKIP, delay)
    assert delay_centre < delay
    assert 0 < eye_centre < eye


def test_not_finite():
    bits = prbs7(COUNT)
    t, v, _ = low_pass(bits)
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError, match="finite"):
        measure(t, v, bits, RATE, START, SKIP)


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
    assert len(lines) == 3
    eye = re.fullmatch(r"eye_mv = (-?\d+\.\d+)", lines[0])
    eye_centre = re.fullmatch(r"eye_centre_mv = (-?\d+\.\d+)", lines[1])
    errors = re.fullmatch(r"bit_errors = (\d+)", lines[2])
    assert eye and eye_centre and errors, result.stdout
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


def long_file(bad_line):
    bits = prbs7(COUNT)
    t, v, _ = low_pass(bits)
    lines = [" time            vout"] + [f" {x:.8e} {y: .8e}" for x, y in zip(t, v)]
    lines[len(lines) // 2] = bad_line
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("bad_line", [" 1.0e-8 nan", " 1.0e-8", " 1.0e-8 0.1 0.2", " 1.0e-8 0.1x", " 0.0 0.1"])
def test_garbled_long_file(tmp_path, bad_line):
    path = tmp_path / "eye.txt"
    path.write_text(long_file(bad_line))
    result = run_cli(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "stoic.eye" in result.stderr


def test_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""


DECK = Path(__file__).parent / "cases" / "eye_round_trip.cir"


def test_ngspice_round_trip(tmp_path):
    subprocess.run([sys.executable, "-m", "stoic.prbs", "--rate", str(RATE), "--bits",
                    str(COUNT), "--edge", "30e-12", "--swing", "0.2", "--common", "1.1",
                    "--start", str(START), "--out", str(tmp_path / "source.inc")], check=True)
    stop = START + (COUNT + 3) * UNIT
    (tmp_path / "bench.cir").write_text(DECK.read_text().format(stop=f"{stop:.6g}"))
    subprocess.run(["ngspice", "-b", "bench.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=300)

    # the source itself has flat tops at +-200 mV differential
    assert read_figures(run_cli(tmp_path / "in.txt")) == (400.0, 0)
    eye_mv, errors = read_figures(run_cli(tmp_path / "out.txt"))
    assert errors == 0
    assert 300 < eye_mv < 400


def test_settled_swing_of_a_slow_pad():
    # a 0.1 UI time constant has settled by the end of a 6-bit run
    bits = prbs7(COUNT)
    t, v, ends = low_pass(bits, amplitude=0.1, latency=0.0, tau=0.1 * UNIT)
    assert settled(t, v, bits, RATE, START, SKIP) == pytest.approx(0.2, rel=1e-4)


def test_settled_swing_sees_a_run_too_short_to_settle():
    # with a 2 UI time constant a 7-bit run of ones ends about 3% short
    bits = prbs7(COUNT)
    t, v, ends = low_pass(bits, amplitude=0.1, latency=0.0, tau=2 * UNIT)
    swing = settled(t, v, bits, RATE, START, SKIP)
    assert 0.15 < swing < 0.199


def test_settled_swing_needs_whole_runs():
    bits = np.array([1] * 20 + [0] * 20)
    t = np.linspace(0, START + 45 * UNIT, 2000)
    v = np.zeros_like(t)
    with pytest.raises(ValueError, match="whole run"):
        settled(t, v, bits, RATE, START, 0)


def test_cli_pad(tmp_path):
    bits = prbs7(COUNT)
    t, v, ends = low_pass(bits)
    write_wrdata(tmp_path / "eye.txt", t, v)
    tp, vp, _ = low_pass(bits, amplitude=0.1, latency=0.0, tau=0.1 * UNIT)
    write_wrdata(tmp_path / "pad.txt", tp, vp)
    result = run_cli(tmp_path / "eye.txt", "--pad", str(tmp_path / "pad.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "pad_settled_mv = 200.00"


def test_cli_pad_missing(tmp_path):
    bits = prbs7(COUNT)
    t, v, ends = low_pass(bits)
    write_wrdata(tmp_path / "eye.txt", t, v)
    result = run_cli(tmp_path / "eye.txt", "--pad", str(tmp_path / "pad.txt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pad.txt" in result.stderr
