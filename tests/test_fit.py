import numpy as np
import pytest

from stoic import fit

FREQ = 100e6 * 10 ** (np.arange(24) / 10)

# a leg with unequal branches, so a bit swapped or scaled shows
LEG = {"g_fixed": 14.2e-3, "share": 0.06, "tau": 0.45e-9, "c_end": 180e-15,
       "branches": [0.41e-3, 0.79e-3, 1.63e-3, 3.1e-3, 6.4e-3]}

COIL = {"l": 644e-12, "k": 0.333, "r": 1.5, "r_skin": 1.4, "l_skin": 89e-12, "c_bridge": 86e-15,
        "c_a": 52e-15, "c_ct": 145e-15, "c_b": 61e-15}


def leg_impedance(freq, code):
    """Differential impedance of two equal legs above DC, branch by branch from the circuit."""
    s = 2j * np.pi * freq
    y = LEG["g_fixed"] + s * LEG["c_end"]
    for bit, g in enumerate(LEG["branches"]):
        poly = 1 / g
        junction = 1 / (s * LEG["tau"] * g)
        if (code >> bit) & 1:
            switch = LEG["share"] * poly
            drain = switch * junction / (switch + junction)
        else:
            drain = junction
        y = y + 1 / (poly + drain)
    return 2 / y


def code_sweep():
    # at DC an off branch is open and an on one is its poly with the switch in series
    codes = np.arange(32)
    ohm = []
    for code in codes:
        on = [g / (1 + LEG["share"]) for bit, g in enumerate(LEG["branches"]) if (code >> bit) & 1]
        ohm.append(2 / (LEG["g_fixed"] + sum(on)))
    return codes, np.array(ohm)


def coil_nodal(freq, p):
    """Nodal admittance of the coil by modified nodal analysis with inductor currents.

    Unknowns are the nodes a, ct, b, a1, b1, a2, b2 and the currents of L1
    (a to a1), L2 (ct to b1) and the skin inductances (a2 to ct, b2 to b);
    a, ct and b are held in turn at 1 V.
    """
    y = np.empty((len(freq), 3, 3), complex)
    for n, f in enumerate(freq):
        s = 2j * np.pi * f
        matrix = np.zeros((11, 11), complex)

        def admit(i, j, value):
            for row, col, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
                if row is not None and col is not None:
                    matrix[row, col] += sign * value

        admit(3, 5, 1 / p["r"])
        admit(4, 6, 1 / p["r"])
        admit(5, 1, 1 / p["r_skin"])
        admit(6, 2, 1 / p["r_skin"])
        admit(0, 2, s * p["c_bridge"])
        admit(0, None, s * p["c_a"])
        admit(1, None, s * p["c_ct"])
        admit(2, None, s * p["c_b"])
        for current, (plus, minus) in ((7, (0, 3)), (8, (1, 4)), (9, (5, 1)), (10, (6, 2))):
            matrix[plus, current] += 1
            matrix[minus, current] -= 1
            matrix[current, plus] += 1
            matrix[current, minus] -= 1
        mutual = s * p["k"] * p["l"]
        matrix[7, 7] -= s * p["l"]
        matrix[8, 8] -= s * p["l"]
        matrix[7, 8] -= mutual
        matrix[8, 7] -= mutual
        matrix[9, 9] -= s * p["l_skin"]
        matrix[10, 10] -= s * p["l_skin"]

        # held nodes: their rows become v = drive, and their currents are read from the rest
        for k in range(3):
            held = matrix.copy()
            rhs = np.zeros(11, complex)
            for node in range(3):
                held[node] = 0
                held[node, node] = 1
                rhs[node] = 1.0 if node == k else 0.0
            solution = np.linalg.solve(held, rhs)
            y[n, :, k] = matrix[:3] @ solution
    return y


def test_termination_recovered():
    codes, ohm = code_sweep()
    sweeps = {code: (FREQ, leg_impedance(FREQ, code)) for code in (0, 13, 31)}
    p = fit.fit_termination(codes, ohm, sweeps)
    assert p["g_fixed"] == pytest.approx(LEG["g_fixed"], rel=1e-6)
    for bit, g in enumerate(LEG["branches"]):
        assert p[f"g{bit}"] == pytest.approx(g, rel=1e-4)
        assert p[f"s{bit}"] == pytest.approx(LEG["share"], rel=1e-3)
        assert p[f"cj{bit}"] == pytest.approx(LEG["tau"] * g, rel=1e-3)
    assert p["c_end"] == pytest.approx(LEG["c_end"], rel=1e-3)
    assert p["ac_error"] < 1e-6


def test_termination_model_matches_circuit():
    codes, ohm = code_sweep()
    p = fit.fit_termination(codes, ohm, {code: (FREQ, leg_impedance(FREQ, code)) for code in (0, 31)})
    for code in (5, 26):
        assert np.allclose(2 / fit.leg_admittance(FREQ, code, p), leg_impedance(FREQ, code), rtol=1e-4)


def test_termination_missing_code():
    codes, ohm = code_sweep()
    sweeps = {code: (FREQ, leg_impedance(FREQ, code)) for code in (0, 31)}
    with pytest.raises(ValueError, match="every code"):
        fit.fit_termination(codes[:-1], ohm[:-1], sweeps)
    with pytest.raises(ValueError, match="two codes"):
        fit.fit_termination(codes, ohm, {0: sweeps[0]})


def test_termination_not_binary():
    # resistance that rises with code: a bit with negative conductance
    codes, ohm = code_sweep()
    with pytest.raises(ValueError, match="no conductance"):
        fit.fit_termination(codes, ohm[::-1], {code: (FREQ, leg_impedance(FREQ, code)) for code in (0, 31)})


@pytest.mark.parametrize("k", [0.333, -0.333])
def test_coil_recovered(k):
    p = dict(COIL, k=k)
    found = fit.fit_coil(FREQ, coil_nodal(FREQ, p))
    for name, value in p.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_coil_model_matches_circuit():
    assert np.allclose(fit.coil_admittance(FREQ, COIL), coil_nodal(FREQ, COIL), rtol=1e-9, atol=1e-15)


def test_coil_wrong_shape():
    with pytest.raises(ValueError, match="admittance"):
        fit.fit_coil(FREQ, coil_nodal(FREQ, COIL)[:, :2, :2])


def test_capacitance():
    c, error = fit.fit_capacitance(FREQ, 1e-4 + 2j * np.pi * FREQ * 440e-15)
    assert c == pytest.approx(440e-15, rel=1e-9)
    assert error < 1e-9
    with pytest.raises(ValueError, match="positive"):
        fit.fit_capacitance(FREQ, -2j * np.pi * FREQ * 440e-15)


def test_gain_recovered():
    freq = 10e6 * 10 ** (np.arange(73) / 20)
    s = 2j * np.pi * freq
    h = 2.1 / (1 + freq * 1j / 5.4e9)
    z_out = 2 * 180 / (1 + s * 180 * 160e-15)
    y_in = s * 97e-15
    p = fit.fit_gain(freq, h, z_out, y_in, 2.0e-3)
    assert p["gain"] == pytest.approx(2.1, rel=1e-4)
    assert p["pole"] == pytest.approx(5.4e9, rel=0.01)
    assert p["r_out"] == pytest.approx(180, rel=1e-3)
    assert p["c_in"] == pytest.approx(97e-15, rel=1e-9)
    assert fit.fit_gain(freq, -h, z_out, y_in, 2.0e-3)["gain"] == pytest.approx(-2.1, rel=1e-4)


def test_code_sweep_file(tmp_path):
    codes, ohm = code_sweep()
    path = tmp_path / "term_dc.txt"
    path.write_text("code ohm\n" + "".join(f"{c} {r:.6g}\n" for c, r in zip(codes, ohm)))
    read_codes, read_ohm = fit.read_code_sweep(path)
    assert np.array_equal(read_codes, codes)
    assert np.allclose(read_ohm, ohm, rtol=1e-5)


def test_code_sweep_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        fit.read_code_sweep(tmp_path / "term_dc.txt")


@pytest.mark.parametrize("text", [
    "",
    "code ohm\n",
    "code ohm\n0 142.4\n1 nan\n",
    "code ohm\n0 142.4\n1 138.6 2\n",
    "code ohm\n0 142.4\n1 Error\n",
    "count ohm\n0 142.4\n1 138.6\n",
    "code ohm\n0 142.4\n0.5 138.6\n",
])
def test_code_sweep_garbled(tmp_path, text):
    path = tmp_path / "term_dc.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        fit.read_code_sweep(path)


CARDS = """\
.model leg stoic_leg code=16 g_fixed=0.0140469 c_end=1.9869e-13
.model coil stoic_coil l=6.44e-10 k=0.333 r=2.53
.model gain stoic_gain gain=2.0363 pole=5.3556e+09
"""


def test_cards(tmp_path):
    path = tmp_path / "model.inc"
    path.write_text(CARDS)
    cards = fit.read_cards(path)
    assert cards["leg"] == ("stoic_leg", {"code": 16, "g_fixed": 0.0140469, "c_end": 1.9869e-13})
    assert cards["gain"][1]["pole"] == 5.3556e9
    assert fit.read_cards(tmp_path / "model.inc") == cards
    path.write_text(fit.card_text("leg", *cards["leg"]) + "\n" + CARDS.split("\n", 1)[1])
    assert fit.read_cards(path) == cards


def test_cards_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        fit.read_cards(tmp_path / "model.inc")


@pytest.mark.parametrize("text", [
    "",
    CARDS.replace(".model gain", "* gain"),
    CARDS.replace("k=0.333", "k=0.33.3"),
    CARDS.replace("k=0.333", "k"),
    CARDS.replace("k=0.333", "k=nan"),
    CARDS.replace(".model coil stoic_coil l=6.44e-10 k=0.333 r=2.53", ".model coil"),
])
def test_cards_garbled(tmp_path, text):
    path = tmp_path / "model.inc"
    path.write_text(text)
    with pytest.raises(ValueError):
        fit.read_cards(path)
