import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def sweep_log(path, codes):
    lines = [f"code {code}: {140 - 2 * code} ohm differential, replica {560 - 8 * code} ohm" for code in codes]
    path.write_text("\n".join(["Circuit: term", *lines, "sweep_code = 16"]) + "\n")
    return path


def test_term_code_log(tmp_path):
    ohm = plots.read_term_code(sweep_log(tmp_path / "run.log", reversed(range(32))))
    assert ohm[0] == 140 and ohm[31] == 78 and len(ohm) == 32


def test_term_code_log_missing_code(tmp_path):
    with pytest.raises(ValueError, match="each code"):
        plots.read_term_code(sweep_log(tmp_path / "run.log", [code for code in range(32) if code != 7]))


def test_term_code_log_twice(tmp_path):
    with pytest.raises(ValueError, match="twice"):
        plots.read_term_code(sweep_log(tmp_path / "run.log", [*range(32), 5]))


def test_missing_run_draws_nothing(tmp_path):
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, str(ROOT / "doc/plots.py"), str(tmp_path / "none"),
                           "--corners", "tt", "--out", str(out)], capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "port1.txt is missing" in done.stderr
    assert not out.exists()


def values_csv(folder, rows):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist", *(f"{row},{where},{value},x,schematic" for row, where, value in rows)]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_values_read_and_scaled(tmp_path):
    folder = values_csv(tmp_path, [("sdd11", "tt", -20.2), ("gain", "tt", 5.8), ("bandwidth", "tt", 4.0),
                                   ("bandwidth", "tt vdd=1.62", 9.9)])
    values = plots.read_values(folder, plots.AC_ROWS, ["tt"])
    assert values == {"sdd11": {"tt": -20.2}, "gain": {"tt": 5.8}, "bandwidth": {"tt": 4.0e9}}


def test_values_missing_corner(tmp_path):
    folder = values_csv(tmp_path, [("sdd11", "tt", -20.2), ("gain", "tt", 5.8), ("bandwidth", "tt", 4.0)])
    with pytest.raises(ValueError, match="no sdd11 value at ss_hot"):
        plots.read_values(folder, plots.AC_ROWS, ["tt", "ss_hot"])


def test_values_missing_file(tmp_path):
    with pytest.raises(plots.MissingInput, match="values.csv is missing"):
        plots.read_values(tmp_path, plots.AC_ROWS, ["tt"])


def test_plotted_data_must_be_the_judged(monkeypatch):
    monkeypatch.setattr(plots.sparams, "pad_figures", lambda *ports: (-20.2, 5.8, 4.0e9))
    judged = {"sdd11": {"tt": -20.2}, "gain": {"tt": 5.8}, "bandwidth": {"tt": 4.0e9}}
    assert plots.ac_figures({"tt": (None, None, None)}, judged)["tt"]["bandwidth"] == 4.0e9
    judged["bandwidth"]["tt"] = 3.9e9
    with pytest.raises(ValueError, match="mixes runs"):
        plots.ac_figures({"tt": (None, None, None)}, judged)


def wrdata(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([" ".join(names), *(" ".join(f"{v:g}" for v in row) for row in rows)]) + "\n")


def step_folder(tmp_path, codes, output_times=None):
    corner = tmp_path / "spec" / "step" / "tt"
    times = [860e-9 + k * 1e-9 for k in range(len(codes))]
    wrdata(corner / "term.txt", ["time", "vterm", "legs"], [(t, 0.1, c) for t, c in zip(times, codes)])
    wrdata(corner / "eye.txt", ["time", "vdiff"], [(t, 0.2) for t in (output_times or times)])
    return tmp_path


def test_step_found_after_start(tmp_path):
    data = plots.read_step(step_folder(tmp_path, [14, 15, 15, 15, 16, 16]), "tt")
    assert data.shape == (6, 4)
    assert plots.step_time(data, 861.5e-9) == pytest.approx(864e-9)


def test_step_missing(tmp_path):
    data = plots.read_step(step_folder(tmp_path, [15, 15, 15, 15]), "tt")
    with pytest.raises(ValueError, match="does not change"):
        plots.step_time(data, 860e-9)


def test_step_grids_differ(tmp_path):
    folder = step_folder(tmp_path, [15, 16], output_times=[860e-9, 862e-9])
    with pytest.raises(ValueError, match="different time points"):
        plots.read_step(folder, "tt")


def test_track_columns(tmp_path):
    corner = tmp_path / "spec" / "track" / "tt"
    wrdata(corner / "track.txt", ["time", "term", "replica", "legs", "v(cal_on)"], [(0, 100, 15, 15, 0), (1e-9, 100, 15, 15, 0)])
    with pytest.raises(ValueError, match="has columns"):
        plots.read_track(tmp_path, "tt")
