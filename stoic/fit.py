from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from stoic.sparams import gain_bandwidth, read_table, read_wrdata

BITS = 5
CODES = 2 ** BITS


def bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def leg_admittance(freq, code, p):
    """Admittance of one termination leg from t to AC ground, as stoic_leg.va models it.

    Each branch is its poly conductance g_i to a drain node, which carries
    the junction capacitance cj_i and, while bit i is set, the switch of
    s_i / g_i to the tap.
    """
    s = 2j * np.pi * np.asarray(freq, float)
    y = p["g_fixed"] + s * p["c_end"]
    for bit, on in enumerate(bits(code)):
        g = p[f"g{bit}"]
        drain = s * p[f"cj{bit}"] + on * g / p[f"s{bit}"]
        y = y + g * drain / (g + drain)
    return y


def fit_termination(codes, ohm, sweeps):
    """Leg parameters from the differential resistance at every code and a few .ac sweeps.

    codes and ohm are the DC sweep of the two legs in series. sweeps maps a
    code to (freq, differential impedance). The DC sweep gives the fixed
    conductance and each branch's conductance with its switch, g_i / (1 + s_i),
    by linear least squares. The sweeps then give one switch share and one
    time constant g_i / cj_i for every branch, since the switches and
    junctions scale with their branches, and the capacitance at t.
    """
    codes = np.asarray(codes)
    ohm = np.asarray(ohm, float)
    if sorted(codes.tolist()) != list(range(CODES)):
        raise ValueError(f"the DC sweep must hold every code from 0 to {CODES - 1} once")
    if not np.all(ohm > 0):
        raise ValueError("the DC sweep has a resistance that is not positive")
    if len(sweeps) < 2:
        raise ValueError("the fit needs .ac sweeps at two codes or more")

    matrix = np.column_stack([np.ones(len(codes))] + [(codes >> bit) & 1 for bit in range(BITS)])
    solution = np.linalg.lstsq(matrix, 2 / ohm, rcond=None)[0]
    dc_error = np.abs(2 / (matrix @ solution) / ohm - 1).max()
    g_fixed, branch = solution[0], solution[1:]
    if g_fixed <= 0 or np.any(branch <= 0):
        raise ValueError("the DC sweep gives a branch of no conductance; "
                         "the sweep does not follow the binary legs")

    def params(x):
        share, tau, c_end = x[0], x[1] * 1e-9, x[2] * 1e-15
        p = {"g_fixed": g_fixed, "c_end": c_end}
        for bit in range(BITS):
            p[f"g{bit}"] = branch[bit] * (1 + share)
            p[f"s{bit}"] = share
            p[f"cj{bit}"] = tau * p[f"g{bit}"]
        return p

    def residual(x):
        p = params(x)
        parts = []
        for code, (freq, z) in sweeps.items():
            y = 2 / np.asarray(z)
            error = (leg_admittance(freq, code, p) - y) / np.abs(y)
            parts += [error.real, error.imag]
        return np.concatenate(parts)

    found = least_squares(residual, [0.05, 0.5, 100], bounds=([1e-4, 1e-3, 0], [1, 20, 2000]),
                          x_scale=[0.05, 0.5, 100])
    if not found.success:
        raise ValueError(f"the termination fit did not converge: {found.message}")
    p = params(found.x)
    p["dc_error"] = dc_error
    p["ac_error"] = np.abs(residual(found.x)).max()
    return p


def coil_admittance(freq, p):
    """Nodal admittance of the coil network, nodes (a, ct, b) against vss, (nf, 3, 3).

    L1 runs from a to ct and L2 from ct to b, each in series with its DC
    resistance r and its skin branch, r_skin in parallel with l_skin, and
    their mutual inductance is k l. c_clamp is not part of it.
    """
    s = 2j * np.pi * np.asarray(freq, float)
    skin = p["r_skin"] * s * p["l_skin"] / (p["r_skin"] + s * p["l_skin"])
    z = s * p["l"] + p["r"] + skin
    m = s * p["k"] * p["l"]

    # branch voltages (a - ct, ct - b) from the nodes, and the halves' admittance
    incidence = np.array([[1, -1, 0], [0, 1, -1]])
    halves = np.linalg.inv(np.array([[z, m], [m, z]]).transpose(2, 0, 1))
    y = incidence.T @ halves @ incidence

    bridge = s * p["c_bridge"]
    y[:, 0, 0] += bridge
    y[:, 2, 2] += bridge
    y[:, 0, 2] -= bridge
    y[:, 2, 0] -= bridge
    for node, name in enumerate(("c_a", "c_ct", "c_b")):
        y[:, node, node] += s * p[name]
    return y


def fit_coil(freq, y):
    """Coil parameters from its nodal admittance, (nf, 3, 3) over the nodes a, ct and b.

    The row sums are the capacitance to vss at each node. The halves, their
    coupling, their DC resistance, their skin branch and the bridge follow by
    least squares.
    """
    freq = np.asarray(freq, float)
    y = np.asarray(y)
    if y.shape != (len(freq), 3, 3):
        raise ValueError(f"expected a ({len(freq)}, 3, 3) admittance, got {y.shape}")
    omega = 2 * np.pi * freq
    shunt = (y.sum(axis=2).imag / omega[:, None]).mean(axis=0)

    # low-frequency guess for the halves, with the shunts removed and ct grounded;
    # a current into b runs through L2 against its sense, so z_ab is -m
    bare = y[0] - np.diag(1j * omega[0] * shunt)
    z = np.linalg.inv(bare[np.ix_([0, 2], [0, 2])])
    l_guess = z[0, 0].imag / omega[0]
    k_guess = np.clip(-z[0, 1].imag / omega[0] / l_guess, -0.9, 0.9)

    def params(x):
        return {"l": x[0] * 1e-12, "k": x[1], "r": x[2], "c_bridge": x[3] * 1e-15,
                "r_skin": x[4], "l_skin": x[5] * 1e-12,
                "c_a": shunt[0], "c_ct": shunt[1], "c_b": shunt[2]}

    scale = np.abs(y).max(axis=(1, 2))[:, None, None]

    def residual(x):
        error = (coil_admittance(freq, params(x)) - y) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    # the skin branch starts with its corner near 2.5 GHz
    start = [l_guess * 1e12, k_guess, max(z[0, 0].real, 0.1), 50, 1, 60]
    found = least_squares(residual, start, bounds=([1, -0.99, 0, 0, 0, 0.01], [1e5, 0.99, 1e3, 1e5, 1e3, 1e5]),
                          x_scale=[abs(start[0]), 0.3, 1, 50, 1, 60])
    if not found.success:
        raise ValueError(f"the coil fit did not converge: {found.message}")
    p = params(found.x)
    p["error"] = np.abs(residual(found.x)).max()
    return p


def fit_capacitance(freq, y):
    """Capacitance that best gives imag(y) = omega C over the sweep, and the worst relative error."""
    omega = 2 * np.pi * np.asarray(freq, float)
    susceptance = np.asarray(y).imag
    c = (omega * susceptance).sum() / (omega ** 2).sum()
    if not c > 0:
        raise ValueError("the capacitance fit gives no positive capacitance")
    return c, np.abs(omega * c / susceptance - 1).max()


def fit_gain(freq, h, z_out, y_in, i_tail, band=5e9):
    """Gain stage parameters from its .ac runs as loaded by its copy.

    h is the differential gain and z_out the differential output impedance
    with the inputs held, so each side has half of it. y_in is one input's
    admittance under differential drive, and c_in its capacitance with
    Miller up to `band`. The gain is taken at the lowest frequency and the
    pole is the -3 dB frequency.
    """
    freq = np.asarray(freq, float)
    h = np.asarray(h)
    db, pole = gain_bandwidth(freq, h)
    gain = 10 ** (db / 20) * np.sign(h[0].real)
    r_out = np.asarray(z_out)[0].real / 2
    if not r_out > 0:
        raise ValueError("the output resistance is not positive")
    inside = freq <= band
    c_in, c_error = fit_capacitance(freq[inside], np.asarray(y_in)[inside])
    if not i_tail > 0:
        raise ValueError("the tail current is not positive")
    return {"gain": gain, "pole": pole, "r_out": r_out, "c_in": c_in, "i_tail": i_tail,
            "c_in_error": c_error}


def read_code_sweep(path):
    """Codes and differential resistance from the table that the termination deck writes."""
    names, data = read_table(path, "code", 2)
    codes = data[:, 0]
    if not np.all(codes == np.round(codes)):
        raise ValueError(f"{path}: codes that are not whole numbers")
    return codes.astype(int), data[:, 1]


def read_cards(path, names=("leg", "coil", "gain")):
    """.model cards as {name: (kind, {parameter: value})}, as the model bench writes them.

    Every line must be a card, every parameter name=number, and each of
    `names` must be there; anything else raises ValueError.
    """
    cards = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) < 3 or fields[0] != ".model":
            raise ValueError(f"{path}:{number}: not a .model card")
        values = {}
        for field in fields[3:]:
            key, equals, value = field.partition("=")
            try:
                values[key] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {field} is not name=number") from None
            if not equals or not np.isfinite(values[key]):
                raise ValueError(f"{path}:{number}: {field} is not name=number")
        cards[fields[1]] = (fields[2], values)
    missing = [name for name in names if name not in cards]
    if missing:
        raise ValueError(f"{path}: no card for {', '.join(missing)}")
    return cards


def card_text(name, kind, values):
    return f".model {name} {kind} " + " ".join(f"{key}={value:.9g}" for key, value in values.items())
