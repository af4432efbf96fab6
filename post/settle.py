# -----------------------------------------------------------------------------
# settle.py  Start-up settling time and start-up leakage
# -----------------------------------------------------------------------------
# The startup bench writes the reference current (startup.txt, iref_work.txt);
# the enable bench writes V(NS), the reference current times its resistor
# (enable.txt, enable_work.txt), and has no start-up current to read.
import argparse
from pathlib import Path

import numpy as np

from post.common import check_increasing, read_columns, read_number, run, spice_number

BAND = 0.05


def settling_time(time, iref, working, ramp):
    """Time after the ramp (or edge) at which |iref| last leaves the band around |working|."""
    edge = BAND * abs(working)
    error = np.abs(iref) - abs(working)
    outside = np.abs(error) > edge
    if outside[-1]:
        return time[-1]
    if not outside.any():
        return 0.0

    # Interpolate the crossing into the band between the last sample outside and the next.
    index = np.flatnonzero(outside)[-1]
    target = edge if error[index] > 0 else -edge
    fraction = (error[index] - target) / (error[index] - error[index + 1])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return max(crossing - ramp, 0.0)


# -- Command line -------------------------------------------------------------

def measure(argv):
    parser = argparse.ArgumentParser(prog="post.settle")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--ramp", type=spice_number, required=True)
    parser.add_argument("--iref", default="iref")
    parser.add_argument("--istart", default="istart")
    parser.add_argument("--no-leak", action="store_true",
                        help="the run has no start-up current column; print settle_us alone")
    parser.add_argument("--file", default="startup.txt")
    parser.add_argument("--work", default="iref_work.txt")
    args = parser.parse_args(argv)

    working = read_number(args.rundir / args.work)
    if working == 0:
        raise ValueError(f"the working value in {args.work} is zero")
    columns = ["time", args.iref] + ([] if args.no_leak else [args.istart])
    vectors = read_columns(args.rundir / args.file, columns)
    time = vectors["time"]
    check_increasing(time, "time")
    if not 0 <= args.ramp < time[-1]:
        raise ValueError(f"--ramp {args.ramp:g} s does not end inside the run")

    settle = settling_time(time, vectors[args.iref], working, args.ramp)
    if args.no_leak:
        return {"settle_us": settle * 1e6}
    return {
        "settle_us": settle * 1e6,
        "leak_pct":  100 * abs(vectors[args.istart][-1]) / abs(working),
    }


def main(argv=None):
    run("post.settle", measure, argv)


if __name__ == "__main__":
    main()
