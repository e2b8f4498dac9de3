import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DRAWN = [("esd.py", "stoic_esd", []), ("cml.py", "stoic_cml", []), ("tcoil.py", "stoic_tcoil", []),
         ("comp.py", "stoic_comp", []), ("term.py", "stoic_term", ["term"]),
         ("term.py", "stoic_replica", ["replica", "5.3"])]


def test_schematics_match_their_scripts(tmp_path):
    for script, cell, arguments in DRAWN:
        drawn = tmp_path / f"{cell}.sch"
        subprocess.run(["python3", str(ROOT / "xschem/draw" / script), str(drawn), *arguments], check=True)
        assert drawn.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text(), f"{cell}.sch differs from {script}"
