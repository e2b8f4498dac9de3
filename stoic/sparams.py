import numpy as np


def read_table(path, scale, columns):
    """Read an ngspice wrdata file as names and a float array.

    The file must be written with `set wr_singlescale` and `set wr_vecnames`,
    so that the first line names the scale (time or frequency) and then every
    column once, and the scale appears only in the first column. Names with
    blanks would break the header, so an expression is given a name with
    `let` before it is written. Anything else raises ValueError.
    """
    with open(path) as file:
        lines = file.read().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise ValueError(f"{path}: the first line must name the vectors, "
                         f"starting with {scale} (set wr_vecnames)")
    if len(names) != columns:
        raise ValueError(f"{path}: {len(names)} names where {columns} columns "
                         "are expected (set wr_singlescale, no blanks in names)")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where "
                             f"{columns} are expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None

    data = np.array(rows).reshape(-1, columns)
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two points")
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: values that are not finite")
    # ngspice prints a breakpoint's time twice, so equal neighbours are allowed
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: {scale} goes backwards")
    return names, data


def read_wrdata(path, count):
    """Read `count` complex vectors of an .ac run written by wrdata.

    Layout (set wr_singlescale, set wr_vecnames): frequency, then the real
    and imaginary column of each vector, both headed by the vector's name.
    Returns frequency (nf) and the vectors as a complex array (nf, count).
    """
    names, data = read_table(path, "frequency", 1 + 2 * count)
    if names[1::2] != names[2::2]:
        raise ValueError(f"{path}: columns do not pair up as real and "
                         f"imaginary parts: {' '.join(names[1:])}")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def z_from_ports(v, i):
    """Impedance matrix Z = V I^-1 at every frequency.

    v and i are (nf, port, excitation): column k holds the port voltages and
    the currents flowing into the device's ports while port k is driven. A
    zero-volt source placed from the bench side to the pad reads exactly that
    current. Both ports need a path to ground, or I is singular.
    """
    v = np.asarray(v)
    i = np.asarray(i)
    if v.shape != i.shape or v.shape[1:] != (2, 2):
        raise ValueError(f"expected (nf, 2, 2) arrays, got {v.shape} and {i.shape}")
    return v @ np.linalg.inv(i)


def s_from_z(z, z0=50.0):
    unit = np.eye(z.shape[-1])
    return (z - z0 * unit) @ np.linalg.inv(z + z0 * unit)


def s_from_ports(v, i, z0=50.0):
    """Single-ended S straight from the port waves, S = (V - z0 I)(V + z0 I)^-1.

    Same layout and current sign as z_from_ports. It equals
    s_from_z(z_from_ports(v, i)) and also works for a device with no path
    to ground, because V + z0 I is the source voltage and never singular.
    """
    v = np.asarray(v)
    i = np.asarray(i)
    return (v - z0 * i) @ np.linalg.inv(v + z0 * i)


def sdd11(s):
    """Differential return loss of the pair, port 1 = padp, port 2 = padn.

    With single-ended S referred to z0, this is the mixed-mode Sdd11 referred
    to 2 z0 (100 ohm for 50 ohm ports).
    """
    return (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2


def scd11(s):
    """Mode conversion of the pair, common mode out for differential in, port 1 = padp.

    Mixed-mode term of single-ended S referred to z0, with the differential
    and common modes taken as (a1 - a2) / sqrt(2) and (b1 + b2) / sqrt(2).
    """
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"expected an (nf, 2, 2) array, got {s.shape}")
    return (s[:, 0, 0] - s[:, 0, 1] + s[:, 1, 0] - s[:, 1, 1]) / 2


def band(freq, fmin=50e6, fmax=5e9):
    """Mask of the grid points from fmin to fmax, both of which must be grid points."""
    freq = np.asarray(freq)
    slack = 1e-6
    for edge in (fmin, fmax):
        if not np.any(np.abs(freq / edge - 1) <= slack):
            raise ValueError(f"no point at the band edge {edge:.4g} Hz; the data cover "
                             f"{freq.min():.4g} to {freq.max():.4g} Hz")
    return (freq >= fmin * (1 - slack)) & (freq <= fmax * (1 + slack))


def worst_db(freq, s, fmin=50e6, fmax=5e9):
    """Largest |s| in dB over the band, whose two edges must be grid points.

    An exact zero reads -300 dB rather than minus infinity.
    """
    return 20 * np.log10(max(np.abs(np.asarray(s)[band(freq, fmin, fmax)]).max(), 1e-15))


def zdd(z):
    """Differential input impedance, (v1 - v2) over the differential current (i1 - i2) / 2."""
    return z[:, 0, 0] - z[:, 0, 1] - z[:, 1, 0] + z[:, 1, 1]


def gain_bandwidth(freq, h):
    """Gain at the lowest frequency in dB and the frequency 3 dB below it.

    The crossing is interpolated linearly in dB against log frequency.
    """
    freq = np.asarray(freq)
    db = 20 * np.log10(np.abs(h))
    gain = db[0]
    below = np.flatnonzero(db < gain - 3)
    if below.size == 0:
        raise ValueError(f"the gain never falls 3 dB below {gain:.2f} dB "
                         f"up to {freq[-1]:.4g} Hz")
    k = below[0]
    fraction = (gain - 3 - db[k - 1]) / (db[k] - db[k - 1])
    logf = np.log10(freq[k - 1]) + fraction * np.log10(freq[k] / freq[k - 1])
    return gain, 10 ** logf


def port_matrices(freq, first, second):
    """Port voltages and currents, (nf, port, excitation), from the two port runs.

    first and second are (nf, 5) complex arrays of v(padp), v(padn), the
    currents into padp and padn, and the differential output, with port 1
    driven and then port 2.
    """
    first = np.asarray(first)
    second = np.asarray(second)
    if first.shape != second.shape or first.ndim != 2 or first.shape[1] != 5 or len(freq) != len(first):
        raise ValueError(f"expected two (nf, 5) arrays over {len(freq)} frequencies, "
                         f"got {first.shape} and {second.shape}")
    v = np.stack([first[:, 0:2], second[:, 0:2]], axis=2)
    i = np.stack([first[:, 2:4], second[:, 2:4]], axis=2)
    return v, i


def pad_figures(freq, first, second, fmin=50e6, fmax=5e9):
    """Worst Sdd11 in dB, gain in dB and -3 dB frequency from the two port runs.

    The gain is output over pad voltage for the differential drive, which is
    the first run less the second (pad_gain).
    """
    v, i = port_matrices(freq, first, second)
    worst = worst_db(freq, sdd11(s_from_ports(v, i)), fmin, fmax)
    gain, bandwidth = gain_bandwidth(freq, pad_gain(first, second))
    return worst, gain, bandwidth


def pad_conversion(freq, first, second, fmin=50e6, fmax=5e9):
    """Worst Scd11 in dB over the band, from the same two port runs as pad_figures."""
    v, i = port_matrices(freq, first, second)
    return worst_db(freq, scd11(s_from_ports(v, i)), fmin, fmax)


def pad_gain(first, second):
    """Differential output over differential pad voltage, from the two port runs."""
    first = np.asarray(first)
    second = np.asarray(second)
    pad = (first[:, 0] - first[:, 1]) - (second[:, 0] - second[:, 1])
    return (first[:, 4] - second[:, 4]) / pad


def real_zdd(freq, first, second, at):
    """Real part of the differential input impedance at one frequency.

    Interpolated linearly against log frequency between the two grid points
    around it.
    """
    v, i = port_matrices(freq, first, second)
    freq = np.asarray(freq)
    if not freq.min() <= at <= freq.max():
        raise ValueError(f"{at:.4g} Hz lies outside the data, {freq.min():.4g} to {freq.max():.4g} Hz")
    return float(np.interp(np.log(at), np.log(freq), zdd(z_from_ports(v, i)).real))
