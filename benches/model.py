import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ac  # noqa: E402
from stoic import fit, sparams  # noqa: E402

OSDI = ["stoic_leg", "stoic_coil", "stoic_gain"]

DRIVERS = """\
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdrv code4 code3 code2 code1 code0 gb4 gb3 gb2 gb1 gb0 vdd 0 stoic_legdrv
"""

# code bits on the driver inputs, from the vector count
SET_CODE = """\
  let bit0 = supply*(count % 2)
  let bit1 = supply*(floor(count/2) % 2)
  let bit2 = supply*(floor(count/4) % 2)
  let bit3 = supply*(floor(count/8) % 2)
  let bit4 = supply*(floor(count/16) % 2)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
"""

TERM = """\
* termination against code, DC and .ac
.include {header}
.include {netlist}
.include {rx}
vdd vdd 0 {{vdd}}
vtap vtap_src 0 1.1
rtap vtap_src vtap 0.5
{drivers}
* differential test current, with an .ac part
itest tn tp dc 10u ac 1m
xterm tp tn rep vtap vdd 0 gb4 gb3 gb2 gb1 gb0 gb4 gb3 gb2 gb1 gb0 stoic_term

.control
set wr_singlescale
set wr_vecnames
let supply = {vdd}

* every code, and the one nearest 100 ohm
echo "code ohm" > term_dc.txt
let best = 0
let nearest = 1e9
let count = 0
while count < 32
{set_code}  op
  let ohm = (v(tp) - v(tn))/10u
  echo "$&count $&ohm" >> term_dc.txt
  if abs(ohm - 100) lt nearest
    let nearest = abs(ohm - 100)
    let best = count
  end
  let count = count + 1
end
echo "term_code = $&best"

foreach code 0 31 $&best
  let count = $code
{set_code}  ac dec 10 100meg 20g
  let zdd = (v(tp) - v(tn))/1m
  wrdata term_ac{{$code}}.txt zdd
end
.endc
.end
"""

COIL = """\
* coil network, driven at a, ct and b in turn through 50 ohm
.include {header}
.include {netlist}
{instances}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 100meg 20g
wrdata coil.txt {vectors}
.endc
.end
"""

COIL_NODES = ("a", "ct", "b")

CLAMP = """\
* clamp pair at the 1.1 V input bias, 50 ohm probe
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vs src 0 dc 1.1 ac 1
rs src probe 50
vi probe io 0
xdut io vdd 0 stoic_esd
.control
set wr_singlescale
set wr_vecnames
ac dec 20 100meg 10g
let vio = v(io)
let iio = i(vi)
wrdata clamp.txt vio iio
.endc
.end
"""

GAIN = """\
* gain stage loaded by its copy: gain, input and output
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
ibias vdd ibias 100u
vload vload 0 {vload}
ibias_load vload ibias_load 100u
vtail vdd vdd_stage 0

* differential drive at the tap level, 25 ohm
vcm cm 0 1.1
vsp srcp cm dc 0 ac 0.5
vsn srcn cm dc 0 ac -0.5
rsp srcp inp 25
rsn srcn inn 25
xdut inp inn outp outn ibias vdd_stage vdd_stage 0 stoic_cml
xload outp outn loadp loadn ibias_load vload vload 0 stoic_cml

* differential test current into the outputs
iout outn outp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let tail_ma = 1000*i(vtail)
print tail_ma
ac dec 20 10meg 40g
let vinp = v(inp)
let vinn = v(inn)
let voutp = v(outp)
let voutn = v(outn)
let iinp = -i(vsp)
wrdata gain_drive.txt vinp vinn voutp voutn iinp
alter vsp acmag = 0
alter vsn acmag = 0
alter iout acmag = 1
ac dec 20 10meg 40g
let zout = v(outp) - v(outn)
wrdata gain_out.txt zout
.endc
.end
"""

MODEL = """\
* model, pad to output
.param vdd={vdd}
{cards}

vdd vdd 0 {{vdd}}
vtap vtap_src 0 1.1
rtap vtap_src vtap 0.5

""" + ac.PAD_PORTS + """
ncoilp padp ctp tp 0 coil
ncoiln padn ctn tn 0 coil
nlegp tp vtap vdd 0 leg
nlegn tn vtap vdd 0 leg
ngain ctp ctn outp outn vdd 0 gain

.control
{osdi}set wr_singlescale
set wr_vecnames
{runs}.endc
.end
"""


def coil_deck(names):
    lines = []
    vectors = []
    for k, driven in enumerate(COIL_NODES):
        for node in COIL_NODES:
            name = f"{node}{k}"
            level = 1 if node == driven else 0
            lines += [f"vs{name} s{name} 0 dc 1.1 ac {level}",
                      f"rs{name} s{name} p{name} 50",
                      f"vi{name} p{name} {name} 0"]
        lines.append(f"x{k} a{k} ct{k} b{k} 0 stoic_tcoil")
        vectors += [f"v({node}{k})" for node in COIL_NODES]
        vectors += [f"i(vi{node}{k})" for node in COIL_NODES]
    return COIL.format(instances="\n".join(lines), vectors=" ".join(vectors), **names)


def coil_admittance(path):
    freq, data = sparams.read_wrdata(path, 18)
    v = np.empty((len(freq), 3, 3), complex)
    i = np.empty_like(v)
    for k in range(3):
        v[:, :, k] = data[:, 6 * k:6 * k + 3]
        i[:, :, k] = data[:, 6 * k + 3:6 * k + 6]
    return freq, i @ np.linalg.inv(v)


def model_cards(code, leg, coil, gain):
    def card(name, kind, values):
        text = " ".join(f"{key}={value:.6g}" for key, value in values.items())
        return f".model {name} {kind} {text}"

    leg_values = {"code": code, "g_fixed": leg["g_fixed"], "c_end": leg["c_end"]}
    for bit in range(fit.BITS):
        for key in ("g", "s", "cj"):
            leg_values[f"{key}{bit}"] = leg[f"{key}{bit}"]
    coil_values = {key: coil[key] for key in ("l", "k", "r", "r_skin", "l_skin", "c_bridge", "c_a", "c_ct", "c_b",
                                              "c_clamp")}
    gain_values = {key: gain[key] for key in ("gain", "pole", "r_out", "c_in", "i_tail")}
    return "\n".join([card("leg", "stoic_leg", leg_values), card("coil", "stoic_coil", coil_values),
                      card("gain", "stoic_gain", gain_values)])


def pad_to_output(folder):
    return sparams.pad_figures(*ac.read_ports(folder))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
             "vload": os.environ["SIGNOFF_VLOAD"], "vdd": vdd}
    osdi = [ROOT / "build/model" / f"{name}.osdi" for name in OSDI]
    for path in osdi:
        if not path.is_file():
            raise SystemExit(f"no {path}; run make model")

    # termination
    text = ac.ngspice(TERM.format(drivers=DRIVERS, set_code=SET_CODE, rx=ac.deck_names(folder)["rx"], **names),
                      folder, "term")
    code = round(ac.measure(text, "term_code"))
    codes, ohm = fit.read_code_sweep(folder / "term_dc.txt")
    nearest = int(codes[np.argmin(np.abs(ohm - 100))])
    if code != nearest:
        raise SystemExit(f"the deck chose code {code}, the sweep's nearest to 100 ohm is {nearest}")
    sweeps = {}
    for swept in sorted({0, 31, code}):
        freq, data = sparams.read_wrdata(folder / f"term_ac{swept}.txt", 1)
        sweeps[swept] = (freq, data[:, 0])
    leg = fit.fit_termination(codes, ohm, sweeps)

    # coil, clamps and gain stage
    ac.ngspice(coil_deck(names), folder, "coil")
    coil = fit.fit_coil(*coil_admittance(folder / "coil.txt"))

    ac.ngspice(CLAMP.format(**names), folder, "clamp")
    freq, data = sparams.read_wrdata(folder / "clamp.txt", 2)
    band = freq <= 5e9
    coil["c_clamp"], clamp_error = fit.fit_capacitance(freq[band], data[band, 1] / data[band, 0])

    text = ac.ngspice(GAIN.format(**names), folder, "gain")
    freq, drive = sparams.read_wrdata(folder / "gain_drive.txt", 5)
    out_freq, out = sparams.read_wrdata(folder / "gain_out.txt", 1)
    if not np.array_equal(freq, out_freq):
        raise SystemExit("the gain stage's two .ac runs have different grids")
    gain = fit.fit_gain(freq, (drive[:, 2] - drive[:, 3]) / (drive[:, 0] - drive[:, 1]),
                        out[:, 0], drive[:, 4] / drive[:, 0], ac.measure(text, "tail_ma") / 1000)

    # model, pad to output
    cards = model_cards(code, leg, coil, gain)
    (folder / "model.inc").write_text(cards + "\n")
    runs = "".join(ac.PORT_RUN.format(k=k, other=3 - k) for k in (1, 2))
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    loads = "".join(f"pre_osdi {path}\n" for path in osdi)
    ac.ngspice(MODEL.format(cards=cards, osdi=loads, runs=runs, vdd=vdd), model_folder, "model")
    model_sdd11, model_gain, model_bw = pad_to_output(model_folder)

    # transistors, pad to output, at the same code
    ac.ngspice(ac.PORTS.format(code_sources=ac.code_sources(code), runs=runs, **ac.deck_names(folder)),
               folder, "ports")
    sdd11, gain_db, bandwidth = pad_to_output(folder)

    print(f"code = {code}")
    print(f"bw_err_pct = {100 * (model_bw / bandwidth - 1):.3f}")
    print(f"model_bw_ghz = {model_bw / 1e9:.4f}")
    print(f"bw_ghz = {bandwidth / 1e9:.4f}")
    print(f"model_gain_db = {model_gain:.3f}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"model_sdd11_db = {model_sdd11:.3f}")
    print(f"sdd11_db = {sdd11:.3f}")

    print(f"leg_g_fixed_ms = {leg['g_fixed'] * 1e3:.4f}")
    for bit in range(fit.BITS):
        print(f"leg_g{bit}_ms = {leg[f'g{bit}'] * 1e3:.4f}")
    print(f"leg_share_pct = {leg['s0'] * 100:.3f}")
    print(f"leg_tau_ns = {leg['cj0'] / leg['g0'] * 1e9:.4f}")
    print(f"leg_c_end_ff = {leg['c_end'] * 1e15:.2f}")
    print(f"leg_dc_error_pct = {leg['dc_error'] * 100:.4f}")
    print(f"leg_ac_error_pct = {leg['ac_error'] * 100:.3f}")
    print(f"coil_l_ph = {coil['l'] * 1e12:.2f}")
    print(f"coil_k = {coil['k']:.4f}")
    print(f"coil_r_ohm = {coil['r']:.3f}")
    print(f"coil_r_skin_ohm = {coil['r_skin']:.3f}")
    print(f"coil_l_skin_ph = {coil['l_skin'] * 1e12:.2f}")
    print(f"coil_c_bridge_ff = {coil['c_bridge'] * 1e15:.2f}")
    for name in ("c_a", "c_ct", "c_b", "c_clamp"):
        print(f"coil_{name}_ff = {coil[name] * 1e15:.2f}")
    print(f"coil_error_pct = {coil['error'] * 100:.4f}")
    print(f"clamp_error_pct = {clamp_error * 100:.3f}")
    print(f"gain_vv = {gain['gain']:.4f}")
    print(f"gain_pole_ghz = {gain['pole'] / 1e9:.4f}")
    print(f"gain_r_out_ohm = {gain['r_out']:.2f}")
    print(f"gain_c_in_ff = {gain['c_in'] * 1e15:.2f}")
    print(f"gain_c_in_error_pct = {gain['c_in_error'] * 100:.3f}")
    print(f"gain_i_tail_ma = {gain['i_tail'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
