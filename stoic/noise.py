import numpy as np

from stoic.sparams import band, read_table


def read_density(path):
    """Frequency and noise density in V/sqrt(Hz) of a .noise run written by wrdata.

    The file holds one real vector (set wr_singlescale, set wr_vecnames), such
    as onoise_spectrum under a name given with `let`. A negative density
    raises ValueError.
    """
    _, data = read_table(path, "frequency", 2)
    if np.any(data[:, 1] < 0):
        raise ValueError(f"{path}: negative noise density")
    return data[:, 0], data[:, 1]


def band_rms(freq, density, fmin=50e6, fmax=5e9):
    """rms over the band of a density in V/sqrt(Hz), whose two edges must be grid points.

    The power density is integrated by the trapezoidal rule in frequency.
    """
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq.shape != density.shape or freq.ndim != 1:
        raise ValueError(f"expected two equal vectors, got {freq.shape} and {density.shape}")
    inside = band(freq, fmin, fmax)
    power = density[inside] ** 2
    return float(np.sqrt(np.sum(np.diff(freq[inside]) * (power[1:] + power[:-1]) / 2)))
