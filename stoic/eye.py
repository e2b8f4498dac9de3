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
    t, v, sent, times, unit = _prepare(t, v, bits, rate, start, skip)
    delays = np.arange(SPAN * STEPS + 1) * unit / STEPS
    if t[-1] < times[-1] + delays[-1]:
        raise ValueError(f"waveform covers {t[0]:.4g} to {t[-1]:.4g} s, the bits "
                         f"need {times[0]:.4g} to {times[-1] + delays[-1]:.4g} s")

    samples = np.interp(times + delays[:, None], t, v)
    ones = np.where(sent, samples, np.inf).min(axis=1)
    zeros = np.where(sent, -np.inf, samples).max(axis=1)
    best = np.argmax(ones - zeros)
    errors = np.count_nonzero((samples[best] > 0) != sent)
    return ones[best] - zeros[best], errors, delays[best]


def centre(t, v, bits, rate, start, skip, delay):
    """Eye and delay at the centre between crossings, near a given delay.

    The crossings of zero after the skipped bits give a mean phase within the
    unit interval, taken about their circular mean so that crossings either
    side of a bit edge average correctly. The centre lies half a UI after it,
    and bit k is sampled at the centre nearest to start + k / rate + delay.
    """
    t, v, sent, times, unit = _prepare(t, v, bits, rate, start, skip)
    stop = times[-1] + unit
    window = (t >= times[0]) & (t <= stop)
    tw, vw = t[window], v[window]
    change = np.flatnonzero(np.signbit(vw[:-1]) != np.signbit(vw[1:]))
    if change.size < 2:
        raise ValueError("fewer than two crossings of zero in the measured bits")
    crossings = tw[change] - vw[change] * (tw[change + 1] - tw[change]) / (vw[change + 1] - vw[change])
    phase = (crossings - start) / unit
    reference = np.angle(np.exp(2j * np.pi * phase).mean()) / (2 * np.pi)
    middle = (reference + ((phase - reference + 0.5) % 1 - 0.5).mean() + 0.5) * unit
    delay_centre = delay + (middle - delay + unit / 2) % unit - unit / 2
    if delay_centre < 0 or t[-1] < times[-1] + delay_centre:
        raise ValueError(f"the centre between crossings, {delay_centre:.4g} s, is outside the waveform")
    samples = np.interp(times + delay_centre, t, v)
    return samples[sent].min() - samples[~sent].max(), delay_centre


def settled(t, v, bits, rate, start, skip):
    """Settled swing at the ends of the longest runs of ones and of zeros.

    Each run of the longest length for its polarity, after the skipped bits,
    is sampled 0.02 UI before the bit edge that ends it. The result is the mean
    of the ones' samples less the mean of the zeros'.
    """
    t, v, sent, times, unit = _prepare(t, v, bits, rate, start, skip)
    edges = np.flatnonzero(np.diff(sent.astype(int))) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(sent)]))
    # the last run may be cut short by the end of the bits, so it is left out
    starts, ends = starts[:-1], ends[:-1]
    levels = []
    for polarity in (True, False):
        runs = [(a, b) for a, b in zip(starts, ends) if sent[a] == polarity]
        if not runs:
            raise ValueError("the measured bits need a whole run of ones and of zeros")
        longest = max(b - a for a, b in runs)
        moments = np.array([times[0] + b * unit - 0.02 * unit for a, b in runs if b - a == longest])
        if t[-1] < moments[-1]:
            raise ValueError(f"waveform ends at {t[-1]:.4g} s, before the longest run's end at {moments[-1]:.4g} s")
        levels.append(np.interp(moments, t, v).mean())
    return levels[0] - levels[1]


def _prepare(t, v, bits, rate, start, skip):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    unit = 1 / rate
    if not 0 <= skip < len(bits):
        raise ValueError(f"cannot skip {skip} of {len(bits)} bits")
    if t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("time must not go backwards and must match the waveform")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("the waveform holds values that are not finite")
    times = start + np.arange(skip, len(bits)) * unit
    if t[0] > times[0]:
        raise ValueError(f"waveform covers {t[0]:.4g} to {t[-1]:.4g} s, the bits "
                         f"start at {times[0]:.4g} s")
    sent = bits[skip:]
    if sent.all() or not sent.any():
        raise ValueError("the measured bits need both ones and zeros")
    return t, v, sent, times, unit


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
    parser.add_argument("--pad", help="wrdata file of time and the differential pad voltage")
    args = parser.parse_args(argv)

    try:
        _, data = read_table(args.file, "time", 2)
        t, v = data.T
        bits = prbs7(args.bits)
        eye, errors, delay = measure(t, v, bits, args.rate, args.start, args.skip)
        eye_centre, _ = centre(t, v, bits, args.rate, args.start, args.skip, delay)
        if args.pad:
            _, pad = read_table(args.pad, "time", 2)
            pad_settled = settled(pad[:, 0], pad[:, 1], bits, args.rate, args.start, args.skip)
    except (OSError, ValueError) as error:
        sys.exit(f"stoic.eye: {error}")
    if args.plot:
        plot(args.plot, t, v, args.rate, args.start, args.bits, args.skip, delay, eye)
    print(f"eye_mv = {eye * 1e3:.2f}")
    print(f"eye_centre_mv = {eye_centre * 1e3:.2f}")
    print(f"bit_errors = {errors}")
    if args.pad:
        print(f"pad_settled_mv = {pad_settled * 1e3:.2f}")


if __name__ == "__main__":
    main()
