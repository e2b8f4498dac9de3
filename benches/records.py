import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ac  # noqa: E402
import model  # noqa: E402
from stoic import fit, sparams  # noqa: E402

PARAMS = "build/signoff/stoic.sim.model/spec/model/{corner}/model.inc"
OUT = ROOT / "build/records"

# the specification's trimmed termination and return loss
LOW, HIGH = 94.0, 106.0
SDD11_MAX = -10.0
PAIRS = [("ss_cold", "ss_hot"), ("ff_cold", "ff_hot")]

LEGS = """\
* termination at every code, model
{cards}
vdd vdd 0 {vdd}
vtap tap 0 1.1
{instances}
.control
{osdi}op
echo "code ohm" > term_dc.txt
{dc}
ac lin 1 3g 3g
echo "code ohm" > term_3g.txt
{inband}
.endc
.end
"""


def corners():
    limits = tomllib.loads((ROOT / "signoff/stoic.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def cards(corner):
    path = ROOT / PARAMS.format(corner=corner)
    if not path.is_file():
        raise SystemExit(f"no {path}; make model-params writes it")
    return fit.read_cards(path)


def start():
    paths = [ROOT / "build/model" / f"{name}.osdi" for name in model.OSDI]
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"no {path}; run make model")
    return "set num_threads=1\n" + "".join(f"pre_osdi {path}\n" for path in paths)


def termination(corner, vdd):
    """Differential resistance of the model's legs at every code, at DC and its real part at 3 GHz."""
    kind, values = cards(corner)["leg"]
    lines, instances, dc, inband = [], [], [], []
    for code in range(fit.CODES):
        lines.append(fit.card_text(f"leg{code}", kind, dict(values, code=code)))
        instances += [f"itest{code} tn{code} tp{code} dc 10u ac 1m",
                      f"nlegp{code} tp{code} tap vdd 0 leg{code}",
                      f"nlegn{code} tn{code} tap vdd 0 leg{code}"]
        dc += [f"let ohm = (v(tp{code}) - v(tn{code}))/10u", f'echo "{code} $&ohm" >> term_dc.txt']
        inband += [f"let ohm = real((v(tp{code}) - v(tn{code}))/1m)", f'echo "{code} $&ohm" >> term_3g.txt']
    folder = OUT / "term" / corner
    folder.mkdir(parents=True, exist_ok=True)
    ac.ngspice(LEGS.format(cards="\n".join(lines), vdd=vdd, instances="\n".join(instances), osdi=start(),
                           dc="\n".join(dc), inband="\n".join(inband)), folder, "legs")
    codes, ohm = fit.read_code_sweep(folder / "term_dc.txt")
    codes_3g, ohm_3g = fit.read_code_sweep(folder / "term_3g.txt")
    if list(codes) != list(range(fit.CODES)) or list(codes_3g) != list(codes):
        raise SystemExit(f"{folder}: the model's sweep does not hold every code in order")
    return ohm, ohm_3g


def nearest(ohm, target):
    return int(np.argmin(np.abs(ohm - target)))


def within(value):
    return "yes" if LOW <= value <= HIGH else "NO"


def write(name, lines, flags):
    text = "\n".join(lines) + "\n"
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name}.txt").write_text(text)
    print(text, end="")
    print(f"{flags} failing; written to {OUT / name}.txt")
    return flags


def record_codes():
    table = {name: termination(name, corner["vdd"]) for name, corner in corners().items()}
    names = list(table)
    lines = ["differential termination against code, model (DC and real part at 3 GHz, ohm)",
             "code " + " ".join(f"{name + '_dc':>11} {name + '_3g':>11}" for name in names)]
    for code in range(fit.CODES):
        lines.append(f"{code:4d} " + " ".join(f"{table[name][0][code]:11.2f} {table[name][1][code]:11.2f}"
                                              for name in names))
    lines.append("corner   code0_ohm code31_ohm nearest_code nearest_ohm in_range")
    flags = 0
    for name in names:
        ohm = table[name][0]
        code = nearest(ohm, 100)
        inside = ohm[0] > HIGH and ohm[-1] < LOW and 0 < code < fit.CODES - 1
        flags += not inside
        lines.append(f"{name:8s} {ohm[0]:9.2f} {ohm[-1]:10.2f} {code:12d} {ohm[code]:11.2f} "
                     f"{'yes' if inside else 'NO'}")
    return write("term_codes", lines, flags)


def record_drift():
    """Trimmed at one temperature end and run at the other, held at the power-up code and tracked.

    Tracking ends on the code that a search finds at the run temperature, the code nearest 100 ohm there.
    """
    every = corners()
    lines = ["trimmed termination over temperature, model (trim and tracking = code nearest 100 ohm)",
             "trimmed_at run_at  code trim_ohm run_ohm change_pct within_94_106 tracked_code tracked_ohm "
             "tracked_within"]
    flags = 0
    for first, second in PAIRS:
        ohm = {name: termination(name, every[name]["vdd"])[0] for name in (first, second)}
        for trim, run in ((first, second), (second, first)):
            code = nearest(ohm[trim], 100)
            value = ohm[run][code]
            tracked = nearest(ohm[run], 100)
            flags += within(ohm[run][tracked]) == "NO"
            lines.append(f"{trim:10s} {run:7s} {code:4d} {ohm[trim][code]:8.2f} {value:7.2f} "
                         f"{100 * (value / ohm[trim][code] - 1):10.2f} {within(value):>13} {tracked:12d} "
                         f"{ohm[run][tracked]:11.2f} {within(ohm[run][tracked]):>14}")
    return write("drift", lines, flags)


def record_rext():
    lines = ["trim against R_ext 1% off, model (trim = code nearest R_ext / 4)",
             "corner   r_ext_pct code    ohm  error_pct within_94_106 nominal_code"]
    flags = 0
    for name, corner in corners().items():
        ohm = termination(name, corner["vdd"])[0]
        for error in (-1, 1):
            code = nearest(ohm, 100 * (1 + error / 100))
            flags += within(ohm[code]) == "NO"
            lines.append(f"{name:8s} {error:+9d} {code:4d} {ohm[code]:6.2f} {ohm[code] - 100:10.2f} "
                         f"{within(ohm[code]):>13} {nearest(ohm, 100):12d}")
    return write("rext", lines, flags)


def record_sdd11(corner="tt"):
    vdd = corners()[corner]["vdd"]
    every = cards(corner)
    runs = "".join(ac.PORT_RUN.format(k=k, other=3 - k) for k in (1, 2))
    lines = [f"Sdd11 and pad-to-output figures against code at {corner}, model",
             "code sdd11_db zdd_3g_ohm gain_db bw_ghz sdd11_met"]
    flags = 0
    for code in range(fit.CODES):
        text = "\n".join(fit.card_text(name, kind, dict(values, code=code) if name == "leg" else values)
                         for name, (kind, values) in every.items())
        folder = OUT / f"sdd11_{corner}" / f"code{code}"
        folder.mkdir(parents=True, exist_ok=True)
        ac.ngspice(model.MODEL.format(cards=text, osdi=start(), runs=runs, vdd=vdd), folder, "model")
        freq, first, second = ac.read_ports(folder)
        worst, gain, bandwidth = sparams.pad_figures(freq, first, second)
        resistance = sparams.real_zdd(freq, first, second, 3e9)
        met = worst <= SDD11_MAX
        flags += not met
        lines.append(f"{code:4d} {worst:8.2f} {resistance:10.2f} {gain:7.3f} {bandwidth / 1e9:6.3f} "
                     f"{'yes' if met else 'NO'}")
    return write(f"sdd11_{corner}", lines, flags)


RECORDS = {"codes": record_codes, "drift": record_drift, "rext": record_rext, "sdd11": record_sdd11}


def main():
    parser = argparse.ArgumentParser(description="records from the Verilog-A model, with the model "
                                                 "bench's parameters at each corner")
    parser.add_argument("record", choices=RECORDS)
    flags = RECORDS[parser.parse_args().record]()
    sys.exit(1 if flags else 0)


if __name__ == "__main__":
    main()
