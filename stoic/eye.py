import argparse
import sys

import numpy as np

from stoic.prbs import prbs7
from stoic.sparams import read_table

STEPS = 64
SPAN = 3


def measure(t, v, bits, rate, start, skip):
    """Vertical eye, bit errors and sampling delay of a differential waveform.

    Bit k is sampled at start + k / rate + delay, for delays from 0 to 3 UI in
    steps of UI / 64, and the delay with the widest eye (lowest one minus
    highest zero) is kept. The first `skip` bits are left out for settling.
    The eye is negative when closed, and errors count decisions (v > 0) that
    differ from the bits at the kept delay.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    unit = 1 / rate
    if not 0 <= skip < len(bits):
        raise ValueError(f"cannot skip {skip} of {len(bits)} bits")
    if t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("time must not go backwards and must match the waveform")

    delays = np.arange(SPAN * STEPS + 1) * unit / STEPS
    times = start + np.arange(skip, len(bits)) * unit
    if t[0] > times[0] or t[-1] < times[-1] + delays[-1]:
        raise ValueError(f"waveform covers {t[0]:.4g} to {t[-1]:.4g} s, the bits "
                         f"need {times[0]:.4g} to {times[-1] + delays[-1]:.4g} s")
    sent = bits[skip:]
    if sent.all() or not sent.any():
        raise ValueError("the measured bits need both ones and zeros")

    samples = np.interp(times + delays[:, None], t, v)
    ones = np.where(sent, samples, np.inf).min(axis=1)
    zeros = np.where(sent, -np.inf, samples).max(axis=1)
    best = np.argmax(ones - zeros)
    errors = np.count_nonzero((samples[best] > 0) != sent)
    return ones[best] - zeros[best], errors, delays[best]


def plot(path, t, v, rate, start, count, skip, delay, eye):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    unit = 1 / rate
    offsets = np.linspace(-unit, unit, 65)
    centres = start + np.arange(skip, count) * unit + delay
    traces = np.interp(centres[:, None] + offsets, t, v)
    figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
    axes.plot(offsets * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)
    axes.axvline(0, color="gray", linewidth=0.6)
    axes.set_xlabel("time from sampling point (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(f"eye {eye * 1e3:.1f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stoic.eye",
                                     description="Measure the eye of a PRBS7 waveform.")
    parser.add_argument("file", help="wrdata file of time and the differential output")
    parser.add_argument("--rate", type=float, required=True, help="bit/s")
    parser.add_argument("--start", type=float, required=True, help="first bit edge, s")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--skip", type=int, required=True)
    parser.add_argument("--plot", help="PNG eye diagram")
    args = parser.parse_args(argv)

    try:
        _, data = read_table(args.file, "time", 2)
        t, v = data.T
        eye, errors, delay = measure(t, v, prbs7(args.bits), args.rate, args.start, args.skip)
    except (OSError, ValueError) as error:
        sys.exit(f"stoic.eye: {error}")
    if args.plot:
        plot(args.plot, t, v, args.rate, args.start, args.bits, args.skip, delay, eye)
    print(f"eye_mv = {eye * 1e3:.2f}")
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    main()
