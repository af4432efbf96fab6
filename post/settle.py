# -----------------------------------------------------------------------------
# settle.py  Start-up settling time and start-up leakage
# -----------------------------------------------------------------------------
# The startup bench writes V(NS), the reference current times its resistor,
# and the four bias lines (startup.txt, NAME_work.txt); the schematic's
# startup_leak bench writes the reference and start-up device currents
# (startup.txt, iref_work.txt); the enable bench writes V(NS) (enable.txt,
# enable_work.txt). Only the startup_leak bench has a start-up current.
import argparse
from pathlib import Path

import numpy as np

from post.common import check_increasing, check_nets, read_columns, read_number, run, spice_number

BAND      = 0.05                # reference
LINE_BAND = 0.02                # each bias line


def settling_time(time, iref, working, ramp, band=BAND):
    """Time after the ramp (or edge) at which |iref| last leaves the band around |working|."""
    edge = band * abs(working)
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
    parser.add_argument("--line", action="append", default=[],
                        help="a bias line that must also settle, within 2%% of the value in LINE_work.txt")
    parser.add_argument("--nets", action="append", default=[], metavar="SUBCKT:NET,...",
                        help="inner nets that the bench touches, each of which the run's netlist must have")
    args = parser.parse_args(argv)

    for entry in args.nets:
        name, _, nets = entry.partition(":")
        if not name or not nets or "" in nets.split(","):
            raise ValueError(f"--nets {entry!r} is not SUBCKT:NET,...")
        check_nets(args.rundir, name, nets.split(","))

    working = {args.iref: read_number(args.rundir / args.work)}
    for line in args.line:
        working[line] = read_number(args.rundir / f"{line}_work.txt")
    for name, value in working.items():
        if value == 0:
            raise ValueError(f"the working value of {name} is zero")
    columns = ["time", *working] + ([] if args.no_leak else [args.istart])
    vectors = read_columns(args.rundir / args.file, columns)
    time = vectors["time"]
    check_increasing(time, "time")
    if not 0 <= args.ramp < time[-1]:
        raise ValueError(f"--ramp {args.ramp:g} s does not end inside the run")

    settle = settling_time(time, vectors[args.iref], working[args.iref], args.ramp)
    for line in args.line:
        settle = max(settle, settling_time(time, vectors[line], working[line], args.ramp, LINE_BAND))
    if args.no_leak:
        return {"settle_us": settle * 1e6}
    return {
        "settle_us": settle * 1e6,
        "leak_pct":  100 * abs(vectors[args.istart][-1]) / abs(working[args.iref]),
    }


def main(argv=None):
    run("post.settle", measure, argv)


if __name__ == "__main__":
    main()
