import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["stoic_tcoil", "stoic_esd", "stoic_term", "stoic_comp", "stoic_cml"]
PLACED = ROOT / "tests" / "cases" / "symbols.sch"
DIRECTIONS = {"in": "I", "out": "O", "inout": "B"}


def symbol_pins(cell):
    pins = []
    for line in (ROOT / "xschem" / f"{cell}.sym").read_text().splitlines():
        if line.startswith("B 5 "):
            name = re.search(r"\bname=(\S+?)[\s}]", line)
            direction = re.search(r"\bdir=(\w+)", line)
            assert name and direction, f"{cell}.sym: pin without name or dir: {line}"
            pins.append((name[1], DIRECTIONS[direction[1]]))
    assert pins, f"{cell}.sym has no pins"
    return pins


def netlist_pins(cell):
    path = ROOT / "build" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; build it with make netlists")
    text = path.read_text()
    subckt = re.search(rf"(?m)^\.subckt {cell} (.*)$", text)
    info = re.search(r"(?m)^\*\.PININFO (.*)$", text)
    assert subckt and info, f"{path}: no .subckt {cell} or *.PININFO line"
    ports = subckt[1].split()
    pins = [tuple(field.rsplit(":", 1)) for field in info[1].split()]
    return ports, pins


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_matches_netlist(cell):
    ports, pins = netlist_pins(cell)
    symbol = symbol_pins(cell)
    assert [name for name, _ in symbol] == ports
    assert symbol == pins


def test_symbols_place_and_netlist(tmp_path):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")

    # xschem writes under HOME, which may be empty
    (tmp_path / ".xschem").mkdir()
    log = tmp_path / "xschem.log"
    done = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "-l", str(log), "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory", "-o", str(tmp_path), "-N", "symbols.spice", str(PLACED)],
        capture_output=True, text=True, timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    report = done.stdout + done.stderr + (log.read_text() if log.exists() else "")
    assert done.returncode == 0, report
    assert not re.search(r"(?im)^(warning|error)", report), report
    # xschem wraps long instance lines onto + continuations
    netlist = re.sub(r"\n\+ ?", " ", (tmp_path / "symbols.spice").read_text())

    # every instance connects its labels in the schematic's pin order
    for number, cell in enumerate(CELLS, 1):
        _, pins = netlist_pins(cell)
        prefix = cell.removeprefix("stoic_")
        expected = " ".join([f"x{number}"] + [f"{prefix}_{name}" for name, _ in pins] + [cell])
        assert re.search(rf"(?m)^{expected}$", netlist), f"no line '{expected}' in\n{netlist}"

