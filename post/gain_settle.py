# -----------------------------------------------------------------------------
# gain_settle.py  Settling of a tone's gain after a switched state
# -----------------------------------------------------------------------------
# The step_settle bench writes the source EMF and the output (one tone) of a
# run in which the gain-step pins swap at --swap. The gain is read over each
# whole cycle from the swap on; its final value is the gain over the last
# --final seconds, and the settling time is the end of the last cycle whose
# gain lies more than --band dB from it, counted from the swap. The run must
# show the change (--min-change) and a steady end (its two halves within
# --steady), or no settling time is given.
import argparse
import math
from pathlib import Path

import numpy as np

from post.common import check_increasing, read_columns, run
from post.tone import amplitude, transducer_gain_db


def window_gain(time, emf, out, f0, start, stop):
    """Transducer gain over the whole cycles of f0 in [start, stop]."""
    return transducer_gain_db(amplitude(time, out, f0, start, stop), amplitude(time, emf, f0, start, stop))


def cycle_gains(time, emf, out, f0, start, stop):
    """Transducer gain over each whole cycle of f0 in [start, stop]; cycle ends."""
    period = 1 / f0
    count = math.floor((stop - start) * f0 + 1e-6)
    if count < 1:
        raise ValueError("no whole cycle lies between the swap and the end of the run")
    ends, gains = [], []
    source = amplitude(time, emf, f0, start, stop)
    for k in range(count):
        t0 = start + k * period
        gains.append(transducer_gain_db(amplitude(time, out, f0, t0, t0 + period), source))
        ends.append(t0 + period)
    return np.array(ends), np.array(gains)


def settling(ends, gains, final, band, swap):
    outside = np.flatnonzero(np.abs(gains - final) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(gains) - 1:
        raise ValueError("the gain is still outside the band at the end of the run")
    return float(ends[outside[-1]] - swap)


# -- Command line -------------------------------------------------------------

def measure(argv):
    parser = argparse.ArgumentParser(prog="post.gain_settle")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--file", default="step_settle.txt")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--swap", type=float, required=True, help="time of the swap, s")
    parser.add_argument("--before", type=float, required=True,
                        help="start of the window before the swap that gives the first gain, s")
    parser.add_argument("--final", type=float, default=50e-9, help="length of the final window, s")
    parser.add_argument("--band", type=float, default=0.5, help="dB")
    parser.add_argument("--steady", type=float, default=0.1,
                        help="largest gap between the final window's two halves, dB")
    parser.add_argument("--min-change", type=float, default=6.0, help="dB")
    parser.add_argument("--emf", default="v(emf)")
    parser.add_argument("--out", default="v(p2)")
    args = parser.parse_args(argv)
    if not args.f0 > 0:
        raise ValueError("--f0 must be positive")
    if not args.before < args.swap:
        raise ValueError("--before must lie before --swap")

    vectors = read_columns(args.rundir / args.file, ["time", args.emf, args.out])
    time, emf, out = vectors["time"], vectors[args.emf], vectors[args.out]
    check_increasing(time, "time")
    end = time[-1]
    if not (time[0] <= args.before and args.swap + args.final < end):
        raise ValueError("the run does not hold the windows before and after the swap")

    gain_before = window_gain(time, emf, out, args.f0, args.before, args.swap)
    first, second = end - args.final, end - args.final / 2
    halves = [window_gain(time, emf, out, args.f0, a, b) for a, b in ((first, second), (second, end))]
    if abs(halves[0] - halves[1]) > args.steady:
        raise ValueError(f"the gain moves {abs(halves[0] - halves[1]):.3f} dB within the final window")
    final = window_gain(time, emf, out, args.f0, first, end)
    if abs(final - gain_before) < args.min_change:
        raise ValueError(f"the gain changes {final - gain_before:.3f} dB across the swap, "
                         f"less than {args.min_change:g} dB")

    ends, gains = cycle_gains(time, emf, out, args.f0, args.swap, end)
    return {
        "settle_us":      settling(ends, gains, final, args.band, args.swap) * 1e6,
        "gain_before_db": gain_before,
        "gain_after_db":  final,
    }


def main(argv=None):
    run("post.gain_settle", measure, argv)


if __name__ == "__main__":
    main()
