# -----------------------------------------------------------------------------
# p1db.py  Input 1 dB compression point from a stepped sweep
# -----------------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import numpy as np

from post.common import read_columns, run
from post.tone import amplitude, transducer_gain_db

Z0          = 50.0          # ohm
COMPRESSION = 1.0           # dB


def available_power_dbm(emf_amplitude):
    return 10 * math.log10(emf_amplitude ** 2 / (8 * Z0) / 1e-3)


def sweep(time, emf, out, f0, step, settle):
    """Available input power and gain for each whole interval of the run."""
    count = math.floor(time[-1] / step + 1e-6)
    if count < 2:
        raise ValueError(f"the run holds {count} step(s) of {step:g} s, at least 2 are needed")

    powers, gains = [], []
    for k in range(count):
        start, stop = k * step + settle, (k + 1) * step
        emf_amplitude = amplitude(time, emf, f0, start, stop)
        out_amplitude = amplitude(time, out, f0, start, stop)
        gains.append(transducer_gain_db(out_amplitude, emf_amplitude))
        powers.append(available_power_dbm(emf_amplitude))
    return np.array(powers), np.array(gains)


def compression_point(powers, gains):
    target = gains[0] - COMPRESSION
    below = np.flatnonzero(gains <= target)
    if len(below) == 0:
        raise ValueError(f"the gain never falls {COMPRESSION:g} dB below {gains[0]:.3f} dB "
                         f"(lowest {gains.min():.3f} dB at {powers[np.argmin(gains)]:.2f} dBm)")
    index = below[0]
    fraction = (target - gains[index - 1]) / (gains[index] - gains[index - 1])
    return powers[index - 1] + fraction * (powers[index] - powers[index - 1])


# -- Command line -------------------------------------------------------------

def measure(argv):
    parser = argparse.ArgumentParser(prog="post.p1db")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--step", type=float, required=True)
    parser.add_argument("--settle", type=float, required=True)
    parser.add_argument("--emf", default="v(emf)")
    parser.add_argument("--out", default="v(out)")
    args = parser.parse_args(argv)
    if not args.f0 > 0 or not 0 <= args.settle < args.step:
        raise ValueError("need --f0 > 0 and 0 <= --settle < --step")

    vectors = read_columns(args.rundir / "p1db.txt", ["time", args.emf, args.out])
    powers, gains = sweep(vectors["time"], vectors[args.emf], vectors[args.out],
                          args.f0, args.step, args.settle)
    return {"ip1db_dbm": compression_point(powers, gains), "g0_db": gains[0]}


def main(argv=None):
    run("post.p1db", measure, argv)


if __name__ == "__main__":
    main()
