import argparse
import csv
import re
import shutil
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import EngFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from stoic import sparams  # noqa: E402

CONFIGURATION = "signoff/stoic.toml"
BENCHES = ["ac", "term_code", "trim", "receiver", "track", "step"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
           "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}
BAND = (50e6, 5e9)
# the ac rows that signoff judged, and the scale from values.csv to the plots' units
AC_ROWS = {"sdd11": 1.0, "gain": 1.0, "bandwidth": 1e9}
TERM_LIMITS = (94, 106)


class MissingInput(Exception):
    pass


def corners_of_configuration():
    text = (ROOT / "signoff/stoic.limits.toml").read_text()
    return [corner["name"] for corner in tomllib.loads(text)["corner"]]


def run_name(folder, bench):
    """How the folder was made, for the caption."""
    name = folder.resolve().name
    if ".sim." in name:
        return f"signoff sim {CONFIGURATION} {bench}"
    return f"signoff run signoff/{name}.toml"


def bench_file(folder, bench, corner, name):
    path = folder / "spec" / bench / corner / name
    if not path.is_file():
        raise MissingInput(f"{path} is missing; run "
                           f"signoff sim {CONFIGURATION} {bench} --corner {corner}")
    return path


def figure(title, caption):
    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_title(title, fontsize=11)
    fig.text(0.01, 0.01, caption, fontsize=7, color="dimgray")
    axes.grid(True, which="both", color="0.9", linewidth=0.6)
    return fig, axes


def save(fig, path, caption):
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(path, metadata={"Description": caption, "Software": "doc/plots.py, make datasheet-png"})
    plt.close(fig)
    print(f"wrote {path}")


def panels(title, caption, ratios, height=4.0):
    """A column of panels sharing the time axis, titled on top and captioned below."""
    fig, rows = plt.subplots(len(ratios), 1, sharex=True, figsize=(6.4, height), dpi=100,
                             gridspec_kw={"height_ratios": ratios})
    rows[0].set_title(title, fontsize=11)
    fig.text(0.01, 0.01, caption, fontsize=7, color="dimgray")
    return fig, rows


def finish(fig, rows, path, caption):
    for panel in rows:
        panel.grid(True, color="0.9", linewidth=0.6)
    save(fig, path, caption)


def netlist(folder, bench, corners):
    """Which project cells the bench simulated from their extraction, read from its cells.spice."""
    kinds = set()
    for corner in corners:
        text = bench_file(folder, bench, corner, "cells.spice").read_text()
        cells = re.findall(r"(?m)^\.subckt (stoic_\w+)", text)
        extracted = re.findall(r"(?m)^\* (stoic_\w+), extracted by Magic$", text)
        kinds.add((tuple(sorted(extracted)), tuple(sorted(set(cells) - set(extracted)))))
    if len(kinds) != 1:
        raise ValueError(f"{folder}: the {bench} bench used different netlists at {', '.join(corners)}")
    extracted, schematic = kinds.pop()
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        names = [f"{cell} (coil model)" if cell == "stoic_tcoil" else cell for cell in schematic]
        parts.append("schematic " + ", ".join(names))
    return "; ".join(parts)


def caption(folder, bench, corners):
    return f"{bench} bench, {run_name(folder, bench)}\n{netlist(folder, bench, corners)}"


def read_ports(folder, corner):
    freq, first = sparams.read_wrdata(bench_file(folder, "ac", corner, "port1.txt"), 5)
    other, second = sparams.read_wrdata(bench_file(folder, "ac", corner, "port2.txt"), 5)
    if not np.array_equal(freq, other):
        raise ValueError(f"{folder} at {corner}: the two port runs have different frequencies")
    return freq, first, second


def frequency_axis(axes, stop):
    axes.set_xscale("log")
    axes.set_xlim(30e6, stop)
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axes.set_xlabel("frequency")


def mark_band(axes):
    axes.axvspan(*BAND, color="tab:green", alpha=0.08, linewidth=0, label="50 MHz to 5 GHz")
    axes.axvline(BAND[0], color="tab:green", linewidth=0.8, linestyle=":")
    axes.axvline(BAND[1], color="tab:green", linewidth=0.8, linestyle=":")


def read_values(folder, rows, corners):
    """The figures that signoff judged, from the run's spec/values.csv, as {row: {corner: value}}."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise MissingInput(f"{path} is missing; the folder holds no finished signoff run")
    with path.open(newline="") as handle:
        records = list(csv.DictReader(handle))
    values = {row: {} for row in rows}
    for record in records:
        if record.get("row") in values and record.get("where") in corners:
            values[record["row"]][record["where"]] = float(record["value"]) * rows[record["row"]]
    for row, found in values.items():
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise ValueError(f"{path}: no {row} value at {', '.join(missing)}")
    return values


def ac_figures(ports, values):
    """Sdd11, gain and bandwidth recomputed from the plotted port runs, which must be the judged ones."""
    figures = {}
    for corner, (freq, first, second) in ports.items():
        figures[corner] = dict(zip(AC_ROWS, sparams.pad_figures(freq, first, second)))
        for row, value in figures[corner].items():
            judged = values[row][corner]
            if abs(value - judged) > 1e-3 * max(1.0, abs(judged)):
                raise ValueError(f"{row} at {corner}: the plotted data give {value:.5g}, "
                                 f"signoff judged {judged:.5g}; the folder mixes runs")
    return figures


def plot_ac(ports, figures, text, out):

    # differential return loss
    fig, axes = figure("Sdd11 against frequency; dots: worst in band, as judged", text)
    mark_band(axes)
    for corner, (freq, first, second) in ports.items():
        s = sparams.s_from_ports(*sparams.port_matrices(freq, first, second))
        db = 20 * np.log10(np.abs(sparams.sdd11(s)))
        axes.plot(freq, db, color=COLOURS.get(corner), label=corner)
        band = (freq >= BAND[0]) & (freq <= BAND[1])
        worst = np.flatnonzero(band)[np.argmax(db[band])]
        axes.plot(freq[worst], figures[corner]["sdd11"], marker="o", markersize=4, color=COLOURS.get(corner))
    axes.axhline(-10, color="tab:red", linestyle="--", linewidth=1, label="-10 dB limit")
    frequency_axis(axes, 20e9)
    axes.set_ylabel("Sdd11 (dB)")
    axes.legend(fontsize=8, loc="lower right")
    save(fig, out / "sdd11.png", text)

    # differential input impedance at tt and at the corner of the worst Sdd11
    worst_corner = max(figures, key=lambda corner: figures[corner]["sdd11"])
    fig, axes = figure(f"Zdd against frequency at tt and {worst_corner}, the worst Sdd11", text)
    mark_band(axes)
    for corner in dict.fromkeys(["tt", worst_corner]):
        if corner not in ports:
            continue
        freq, first, second = ports[corner]
        z = sparams.zdd(sparams.z_from_ports(*sparams.port_matrices(freq, first, second)))
        axes.plot(freq, z.real, color=COLOURS.get(corner), label=f"{corner}, real")
        axes.plot(freq, z.imag, color=COLOURS.get(corner), linestyle=":", label=f"{corner}, imaginary")
    axes.axhline(100, color="tab:red", linestyle="--", linewidth=1, label="100 ohm")
    axes.axhline(0, color="0.5", linewidth=0.6)
    frequency_axis(axes, 20e9)
    axes.set_ylabel("Zdd (ohm)")
    axes.legend(fontsize=8, loc="lower left")
    save(fig, out / "zdd.png", text)

    # pad to output gain
    fig, axes = figure("Gain, pad to output, against frequency; dots: -3 dB points, as judged", text)
    for corner, (freq, first, second) in ports.items():
        gain = 20 * np.log10(np.abs(sparams.pad_gain(first, second)))
        axes.plot(freq, gain, color=COLOURS.get(corner), label=corner)
        axes.plot(figures[corner]["bandwidth"], figures[corner]["gain"] - 3, marker="o", markersize=4,
                  color=COLOURS.get(corner))
    axes.axhline(2, color="tab:red", linestyle="--", linewidth=1, label="2 dB limit")
    axes.axvline(3e9, color="tab:red", linestyle=":", linewidth=1, label="3 GHz bandwidth limit")
    frequency_axis(axes, 50e9)
    axes.set_ylim(-20, 10)
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=8, loc="lower left")
    save(fig, out / "gain.png", text)


def read_term_code(path):
    pattern = re.compile(r"^code (\d+): (\S+) ohm differential, replica (\S+) ohm$")
    codes = {}
    for line in path.read_text().splitlines():
        found = pattern.match(line.strip())
        if found:
            if int(found[1]) in codes:
                raise ValueError(f"{path}: code {found[1]} appears twice")
            codes[int(found[1])] = float(found[2])
    if sorted(codes) != list(range(32)):
        raise ValueError(f"{path}: expected a line for each code 0 to 31, found {len(codes)}")
    return np.array([codes[code] for code in range(32)])


def plot_term_code(sweeps, text, out):

    fig, axes = figure("Differential termination against code", text)
    axes.axhspan(*TERM_LIMITS, color="tab:green", alpha=0.1, linewidth=0, label="94 to 106 ohm")
    for corner, ohm in sweeps.items():
        axes.plot(range(32), ohm, marker=".", markersize=4, color=COLOURS.get(corner), label=corner)
    axes.axhline(100, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlim(0, 31)
    axes.set_xticks(range(0, 32, 4))
    axes.set_xlabel("code")
    axes.set_ylabel("termination at DC (ohm)")
    axes.legend(fontsize=8, loc="upper right")
    save(fig, out / "term_code.png", text)


def read_columns(folder, bench, corner, name, expected):
    names, data = sparams.read_table(bench_file(folder, bench, corner, name), "time", len(expected))
    if names != expected:
        raise ValueError(f"{folder} {bench} at {corner}: {name} has columns {names}, expected {expected}")
    return data


def read_trim(folder, corner):
    return read_columns(folder, "trim", corner, "trim.txt", ["time", "search_code", "v(ext)", "v(rep)"])


def read_track(folder, corner):
    return read_columns(folder, "track", corner, "track.txt", ["time", "term", "legs", "replica", "v(cal_on)"])


def read_step(folder, corner):
    """Termination voltage, legs' code and output around the legs' step, on one time grid."""
    term = read_columns(folder, "step", corner, "term.txt", ["time", "vterm", "legs"])
    output = read_columns(folder, "step", corner, "eye.txt", ["time", "vdiff"])
    if not np.array_equal(term[:, 0], output[:, 0]):
        raise ValueError(f"{folder} step at {corner}: term.txt and eye.txt have different time points")
    return np.column_stack([term, output[:, 1]])


def step_time(data, start):
    """First instant after start at which the legs' code leaves its value at start."""
    after = data[:, 0] >= start
    codes = np.round(data[after, 2])
    moved = np.flatnonzero(codes != codes[0])
    if not moved.size:
        raise ValueError(f"the legs' code does not change after {start * 1e9:.0f} ns")
    return data[after, 0][moved[0]]


def plot_trim(data, corner, text, out):
    time = data[:, 0] * 1e9
    window = (time >= 40) & (time <= 280)

    fig, (code, axes) = panels(f"Power-up trim at {corner}", text, [1, 2])
    code.step(time[window], data[window, 1], where="post", color="black", linewidth=1)
    code.set_ylim(-2, 33)
    code.set_yticks(range(0, 33, 8))
    code.set_ylabel("code")

    axes.plot(time[window], data[window, 2], color="tab:blue", label="v(ext)")
    axes.plot(time[window], data[window, 3], color="tab:orange", label="v(rep)")
    axes.set_xlim(40, 280)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=8, loc="upper right")
    finish(fig, (code, axes), out / f"trim_{corner}.png", text)


def plot_track(data, corner, text, out):
    time = data[:, 0] * 1e9
    window = time >= 250

    fig, (code, axes) = panels(f"Tracking at {corner}: power-up trim 2.5% off, then two track requests",
                               text, [1, 1])
    code.step(time[window], data[window, 3], where="post", color="tab:gray", linewidth=1, label="rcode")
    code.step(time[window], data[window, 2], where="post", color="black", linewidth=1.2, label="code")
    code.set_ylabel("code")
    code.legend(fontsize=8, loc="upper right")

    axes.plot(time[window], data[window, 1], color="tab:blue", label="termination")
    on = data[window, 4] > 0.5 * data[:, 4].max()
    axes.fill_between(time[window], 0, 1, where=on, transform=axes.get_xaxis_transform(),
                      color="tab:orange", alpha=0.15, linewidth=0, label="cal_on")
    axes.set_xlim(250, time[-1])
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("termination (ohm)")
    axes.legend(fontsize=8, loc="upper right")
    finish(fig, (code, axes), out / f"track_{corner}.png", text)


def plot_step(data, corner, text, out):
    centre = step_time(data, 862e-9) * 1e9
    time = data[:, 0] * 1e9
    window = (time >= centre - 8) & (time <= centre + 12)

    fig, (code, term, output) = panels(f"Legs' step from 01111 to 10000 under PRBS7 at 6 Gb/s, {corner}",
                                       text, [1, 2, 2], height=5.0)
    code.step(time[window], data[window, 2], where="post", color="black", linewidth=1)
    code.set_ylabel("code")
    term.plot(time[window], data[window, 1] * 1e3, color="tab:blue", linewidth=0.8)
    term.set_ylabel("tp - tn (mV)")
    output.plot(time[window], data[window, 3] * 1e3, color="tab:orange", linewidth=0.8)
    output.set_ylabel("outp - outn (mV)")
    output.set_xlabel("time (ns)")
    finish(fig, (code, term, output), out / f"step_{corner}.png", text)


def copy_eye(source, out, corner):
    shutil.copyfile(source, out / f"eye_{corner}.png")
    print(f"copied {source} to {out / f'eye_{corner}.png'}")


def main():
    parser = argparse.ArgumentParser(
        description="Datasheet plots from signoff's bench folders, FOLDER/spec/BENCH/CORNER. "
                    "Each bench defaults to its signoff sim folder, build/signoff/stoic.sim.BENCH.")
    parser.add_argument("run", nargs="?", type=Path,
                        help="one folder holding every bench, such as build/signoff/stoic after signoff run")
    for bench in BENCHES:
        parser.add_argument(f"--{bench.replace('_', '-')}", type=Path, dest=bench,
                            help=f"folder of the {bench} bench")
    parser.add_argument("--corners", nargs="+", default=corners_of_configuration())
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()

    folders = {bench: getattr(options, bench) or options.run or ROOT / f"build/signoff/stoic.sim.{bench}"
               for bench in BENCHES}

    # every input is read before anything is drawn
    try:
        ports = {corner: read_ports(folders["ac"], corner) for corner in options.corners}
        figures = ac_figures(ports, read_values(folders["ac"], AC_ROWS, options.corners))
        sweeps = {corner: read_term_code(bench_file(folders["term_code"], "term_code", corner, "run.log"))
                  for corner in options.corners}
        trim = read_trim(folders["trim"], "tt")
        eyes = {corner: bench_file(folders["receiver"], "receiver", corner, "eye.png")
                for corner in ("tt", "ff_hot")}
        track = read_track(folders["track"], "tt")
        step = read_step(folders["step"], "tt")
        captions = {"ac": caption(folders["ac"], "ac", options.corners),
                    "term_code": caption(folders["term_code"], "term_code", options.corners),
                    "trim": caption(folders["trim"], "trim", ["tt"]),
                    "track": caption(folders["track"], "track", ["tt"]),
                    "step": caption(folders["step"], "step", ["tt"])}
    except (MissingInput, ValueError) as error:
        sys.exit(f"plots: {error}")

    options.out.mkdir(parents=True, exist_ok=True)
    plot_ac(ports, figures, captions["ac"], options.out)
    plot_term_code(sweeps, captions["term_code"], options.out)
    plot_trim(trim, "tt", captions["trim"], options.out)
    plot_track(track, "tt", captions["track"], options.out)
    plot_step(step, "tt", captions["step"], options.out)
    for corner, eye in eyes.items():
        copy_eye(eye, options.out, corner)


if __name__ == "__main__":
    main()
