# -----------------------------------------------------------------------------
# tone.py  Amplitude of one tone and the transducer gain
# -----------------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import numpy as np

from post.common import check_increasing, read_columns, run

POINTS_PER_CYCLE = 128


def amplitude(t, v, f0, t_start, t_stop):
    """Peak amplitude at f0 over the whole cycles of [t_start, t_stop]."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    check_increasing(t, "time")
    slack = 1e-6 / f0
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside the data")

    # Trim to whole cycles because a partial cycle leaks DC and harmonics into the bin.
    cycles = math.floor((t_stop - t_start) * f0 + 1e-6)
    if cycles < 1:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s holds no whole cycle of {f0:g} Hz")

    count = cycles * POINTS_PER_CYCLE
    grid = t_start + np.arange(count) / (POINTS_PER_CYCLE * f0)
    samples = np.interp(grid, t, v)
    return float(2 / count * abs(np.sum(samples * np.exp(-2j * np.pi * f0 * grid))))


def transducer_gain_db(out_amplitude, emf_amplitude):
    if emf_amplitude <= 0:
        raise ValueError("the source EMF has no tone")
    if out_amplitude <= 0:
        raise ValueError("the output has no tone")
    return 20 * math.log10(2 * out_amplitude / emf_amplitude)


# -- Command line -------------------------------------------------------------

def measure(argv):
    parser = argparse.ArgumentParser(prog="post.tone")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--file", required=True)
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--from", dest="start", type=float, required=True)
    parser.add_argument("--to", dest="stop", type=float, required=True)
    parser.add_argument("--out", default="v(out)")
    parser.add_argument("--emf", default="v(emf)")
    parser.add_argument("--name", default="gain_db")
    args = parser.parse_args(argv)
    if not args.f0 > 0:
        raise ValueError("--f0 must be positive")

    vectors = read_columns(args.rundir / args.file, ["time", args.out, args.emf])
    time = vectors["time"]
    out = amplitude(time, vectors[args.out], args.f0, args.start, args.stop)
    emf = amplitude(time, vectors[args.emf], args.f0, args.start, args.stop)
    return {args.name: transducer_gain_db(out, emf)}


def main(argv=None):
    run("post.tone", measure, argv)


if __name__ == "__main__":
    main()
