# -----------------------------------------------------------------------------
# settle.py  Start-up settling time and start-up leakage
# -----------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from post.common import check_increasing, read_columns, read_number, run, spice_number

BAND = 0.05


def settling_time(time, iref, working, ramp):
    """Time after the ramp at which |iref| last leaves the band around |working|."""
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
    args = parser.parse_args(argv)

    working = read_number(args.rundir / "iref_work.txt")
    if working == 0:
        raise ValueError("the working reference current is zero")
    vectors = read_columns(args.rundir / "startup.txt", ["time", args.iref, args.istart])
    time = vectors["time"]
    check_increasing(time, "time")
    if not 0 <= args.ramp < time[-1]:
        raise ValueError(f"--ramp {args.ramp:g} s does not end inside the run")

    settle = settling_time(time, vectors[args.iref], working, args.ramp)
    return {
        "settle_us": settle * 1e6,
        "leak_pct":  100 * abs(vectors[args.istart][-1]) / abs(working),
    }


def main(argv=None):
    run("post.settle", measure, argv)


if __name__ == "__main__":
    main()
