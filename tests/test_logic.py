import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "stoic_sar.sv"
BENCHES = ROOT / "tests" / "logic"
SMOKE_DECK = ROOT / "tests" / "cases" / "sar_cosim.cir"

# targets written into the smoke deck's target source
SMOKE_FIRST_TARGET = 9
SMOKE_SECOND_TARGET = 22
SMOKE_TRACK_TARGET = 25


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def figure(output, name):
    values = re.findall(rf"^{name} = (-?\d+)\s*$", output, re.MULTILINE)
    assert len(values) == 1, f"expected one line '{name} = N', found {len(values)}\n{output}"
    return int(values[0])


def run_bench(tmp_path, bench, top, *options):
    image = tmp_path / f"{top}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), *options,
         str(RTL), str(BENCHES / bench)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return subprocess.run([tool("vvp"), "-n", str(image)],
                          capture_output=True, text=True, timeout=300)


def test_search_bench_catches_inverted_comparator(tmp_path):
    result = run_bench(tmp_path, "stoic_sar_tb.sv", "stoic_sar_tb",
                       "-Pstoic_sar_tb.INVERT_MODEL=1")
    output = result.stdout + result.stderr
    assert figure(output, "failures") > 0, output
    assert result.returncode != 0, output


def test_search_bench_hysteresis(tmp_path):
    result = run_bench(tmp_path, "stoic_sar_tb.sv", "stoic_sar_tb")
    output = result.stdout + result.stderr
    assert figure(output, "failures") == 0, output
    assert result.returncode == 0, output
    steps = figure(output, "random_steps")
    assert 1 <= steps and 10 * steps < figure(output, "two_search_steps"), output


def test_lint():
    result = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", "stoic_sar_cosim",
         "rtl/stoic_sar_cosim.sv", "rtl/stoic_sar.sv"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_cosim_smoke(tmp_path):
    tool("verilator")
    build = subprocess.run([tool("make"), "-f", "rtl/cosim.mk", "cosim"],
                           cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    assert (ROOT / "build" / "cosim" / "stoic_sar_cosim.so").is_file()

    deck = SMOKE_DECK.read_text()
    assert "$ROOT" in deck
    local_deck = tmp_path / SMOKE_DECK.name
    local_deck.write_text(deck.replace("$ROOT", str(ROOT)))

    # ngspice exits 0 even when d_cosim fails to load, so only the printed code counts
    result = subprocess.run([tool("ngspice"), "-b", str(local_deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert figure(output, "code_first") == SMOKE_FIRST_TARGET, output
    assert figure(output, "done_first") == 1, output
    assert figure(output, "code") == SMOKE_SECOND_TARGET, output
    assert figure(output, "done") == 1, output

    # two searches toward the third target: one holds the legs, the second steps them by one
    assert figure(output, "cal_on_searching") == 1, output
    assert figure(output, "code_one_search") == SMOKE_SECOND_TARGET, output
    assert figure(output, "code_tracked") == SMOKE_SECOND_TARGET + 1, output
    assert figure(output, "rcode_tracked") == SMOKE_TRACK_TARGET, output
    assert figure(output, "cal_on_tracked") == 0, output
