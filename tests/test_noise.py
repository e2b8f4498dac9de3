import subprocess

import numpy as np
import pytest

from stoic.noise import band_rms, read_density

BOLTZMANN = 1.380649e-23

# the noise bench's grid: 40 points a decade from 50 MHz, so both band edges are points
FREQ = 50e6 * 10 ** (np.arange(81) / 40)


def write_density(path, freq, density, name="onoise"):
    lines = [f" frequency {name}"] + [f" {f:.10e} {d:.10e}" for f, d in zip(freq, density)]
    path.write_text("\n".join(lines) + "\n")


def test_white_density():
    assert band_rms(FREQ, np.full(FREQ.shape, 2e-9)) == pytest.approx(2e-9 * np.sqrt(5e9 - 50e6), rel=1e-12)


def test_band_only():
    wide = 50e6 * 10 ** (np.arange(-20, 121) / 40)
    density = np.where(wide > 5e9 * 1.001, 1.0, 1e-9)
    density[wide < 50e6 * 0.999] = 1.0
    assert band_rms(wide, density) == pytest.approx(1e-9 * np.sqrt(5e9 - 50e6), rel=1e-9)


def test_one_pole_density():
    # trapezoids on the bench's grid against the closed form of a one-pole spectrum
    pole = 3e9
    density = 1e-8 / np.sqrt(1 + (FREQ / pole) ** 2)
    exact = 1e-8 * np.sqrt(pole * (np.arctan(5e9 / pole) - np.arctan(50e6 / pole)))
    assert band_rms(FREQ, density) == pytest.approx(exact, rel=1e-3)


def test_edge_missing():
    with pytest.raises(ValueError, match="edge"):
        band_rms(FREQ[:-1], np.ones(80))
    with pytest.raises(ValueError, match="edge"):
        band_rms(FREQ[1:], np.ones(80))


def test_read_round_trip(tmp_path):
    density = 1e-8 / (1 + FREQ / 1e9)
    write_density(tmp_path / "noise.txt", FREQ, density)
    freq, read = read_density(tmp_path / "noise.txt")
    np.testing.assert_allclose(freq, FREQ, rtol=1e-9)
    np.testing.assert_allclose(read, density, rtol=1e-9)


def test_read_refuses_bad_files(tmp_path):
    density = np.full(FREQ.shape, 1e-9)
    density[5] = -1e-9
    write_density(tmp_path / "negative.txt", FREQ, density)
    with pytest.raises(ValueError, match="negative"):
        read_density(tmp_path / "negative.txt")

    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_density(tmp_path / "empty.txt")

    (tmp_path / "nan.txt").write_text(" frequency onoise\n 5e7 1e-9\n 6e7 nan\n")
    with pytest.raises(ValueError):
        read_density(tmp_path / "nan.txt")

    (tmp_path / "short.txt").write_text(" frequency onoise\n 5e7 1e-9\n 6e7\n")
    with pytest.raises(ValueError, match="fields"):
        read_density(tmp_path / "short.txt")


def test_resistor_in_ngspice(tmp_path):
    # a 1 kohm resistor alone, read back as the noise bench reads its run
    deck = """resistor noise
v1 in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1g
.control
set wr_singlescale
set wr_vecnames
noise v(out) v1 dec 40 50meg 5g
print onoise_total
setplot previous
let onoise = onoise_spectrum
wrdata noise.txt onoise
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr

    freq, density = read_density(tmp_path / "noise.txt")
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * 1e3 * (5e9 - 50e6))
    assert band_rms(freq, density) == pytest.approx(expected, rel=1e-3)
