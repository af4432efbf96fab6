# -----------------------------------------------------------------------------
# step.py  The gain step from S-parameters of both states
# -----------------------------------------------------------------------------
# The step bench writes the two AC runs of the full-gain state
# (full_port1.txt, full_port2.txt) and of the step (step_port1.txt,
# step_port2.txt), in the sp bench's format. The step is S21 in full gain
# less S21 in the step; the step state's match and stability are given
# beside it, since the rows of the step judge that state.
import argparse
from pathlib import Path

import numpy as np

from post.common import run
from post.sparams import F_GAIN, db, load_network, stability, value_at, worst_in_band


def step_figures(full, step):
    freq = full.f
    if len(freq) != len(step.f) or not np.allclose(freq, step.f, rtol=1e-9, atol=0):
        raise ValueError("the two states were run at different frequencies")
    steps = db(full.s[:, 1, 0]) - db(step.s[:, 1, 0])
    step_db = value_at(freq, steps, F_GAIN)
    k, delta = stability(step)
    return {
        "step_db":      step_db,
        "step_flat_db": worst_in_band(freq, np.abs(steps - step_db), max),
        "s21_full_db":  value_at(freq, db(full.s[:, 1, 0]), F_GAIN),
        "s21_step_db":  value_at(freq, db(step.s[:, 1, 0]), F_GAIN),
        "s11_db":       worst_in_band(freq, db(step.s[:, 0, 0]), max),
        "s22_db":       worst_in_band(freq, db(step.s[:, 1, 1]), max),
        "k_min":        float(k.min()),
        "delta_max":    float(delta.max()),
    }


# -- Command line -------------------------------------------------------------

def measure(argv):
    parser = argparse.ArgumentParser(prog="post.step")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--touchstone", action="store_true",
                        help="also write full.s2p and step.s2p into the run folder")
    args = parser.parse_args(argv)

    full = load_network(args.rundir, "full")
    step = load_network(args.rundir, "step")
    result = step_figures(full, step)
    if args.touchstone:
        full.write_touchstone(filename=str(args.rundir / "full.s2p"))
        step.write_touchstone(filename=str(args.rundir / "step.s2p"))
    return result


def main(argv=None):
    run("post.step", measure, argv)


if __name__ == "__main__":
    main()
