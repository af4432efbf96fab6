# -----------------------------------------------------------------------------
# sparams.py  S-parameters, stability and bandwidth from two AC runs
# -----------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np
import skrf

from post.common import check_increasing, read_columns, run

F_GAIN    = 1e9             # Hz
BAND_LOW  = 0.3e9           # Hz
BAND_TOP  = 2.2e9           # Hz
Z0        = 50.0            # ohm
FLOOR     = 1e-10           # magnitude shown as -200 dB


def db(values):
    # Floor the magnitude because a perfect match reads back as exactly zero.
    return 20 * np.log10(np.maximum(np.abs(values), FLOOR))


def value_at(freq, values, point):
    if not freq[0] <= point <= freq[-1]:
        raise ValueError(f"{point / 1e9:g} GHz lies outside the data")
    return float(np.interp(point, freq, values))


# -- Network ------------------------------------------------------------------

def load_network(rundir, prefix="sp"):
    """The two-port of PREFIX_port1.txt (port 1 driven) and PREFIX_port2.txt."""
    names = ["v(p1)", "v(p2)"]
    first, second = f"{prefix}_port1.txt", f"{prefix}_port2.txt"
    run1 = read_columns(rundir / first, ["frequency"], names)
    run2 = read_columns(rundir / second, ["frequency"], names)

    freq = run1["frequency"]
    if len(freq) != len(run2["frequency"]) or not np.allclose(freq, run2["frequency"], rtol=1e-9, atol=0):
        raise ValueError(f"{first} and {second} have different frequencies")
    check_increasing(freq, "frequency")

    # The 2 V EMF behind 50 ohm makes the incident wave 1 V at the driven port.
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = run1["v(p1)"] - 1
    s[:, 1, 0] = run1["v(p2)"]
    s[:, 0, 1] = run2["v(p1)"]
    s[:, 1, 1] = run2["v(p2)"] - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0)


# -- Figures ------------------------------------------------------------------

def worst_in_band(freq, values_db, worst):
    """The worst (min or max) of a curve over the band, edges interpolated."""
    if freq[0] > BAND_LOW or freq[-1] < BAND_TOP:
        raise ValueError(f"the data does not span {BAND_LOW / 1e9:g} to {BAND_TOP / 1e9:g} GHz")
    inside = (freq > BAND_LOW) & (freq < BAND_TOP)
    edges = [value_at(freq, values_db, BAND_LOW), value_at(freq, values_db, BAND_TOP)]
    return float(worst(edges + list(values_db[inside])))


def bandwidth(freq, gain_db, reference_db):
    above = freq > F_GAIN
    points = np.concatenate([[F_GAIN], freq[above]])
    gains = np.concatenate([[reference_db], gain_db[above]])

    outside = np.abs(gains - reference_db) > 3
    if not outside.any():
        return freq[-1]
    index = int(np.argmax(outside))
    edge = reference_db - 3 if gains[index] < reference_db else reference_db + 3
    fraction = (edge - gains[index - 1]) / (gains[index] - gains[index - 1])
    return points[index - 1] + fraction * (points[index] - points[index - 1])


def stability(network):
    """Rollett K and abs(delta) at every frequency."""
    s11, s21 = network.s[:, 0, 0], network.s[:, 1, 0]
    s12, s22 = network.s[:, 0, 1], network.s[:, 1, 1]
    if np.any(s12 * s21 == 0):
        raise ValueError("S12 * S21 is zero, so the Rollett factor is undefined")
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def figures(network):
    freq = network.f
    s11, s21, s22 = network.s[:, 0, 0], network.s[:, 1, 0], network.s[:, 1, 1]
    k, delta = stability(network)

    gain_db = db(s21)
    s21_db = value_at(freq, gain_db, F_GAIN)
    return {
        "s21_db":      s21_db,
        "s11_db":      worst_in_band(freq, db(s11), max),
        "k_min":       float(k.min()),
        "delta_max":   float(delta.max()),
        "bw_ghz":      bandwidth(freq, gain_db, s21_db) / 1e9,
        "s21_band_db": worst_in_band(freq, gain_db, min),
        "s22_db":      worst_in_band(freq, db(s22), max),
    }


# -- Command line -------------------------------------------------------------

def measure(argv):
    parser = argparse.ArgumentParser(prog="post.sparams")
    parser.add_argument("rundir", type=Path)
    args = parser.parse_args(argv)

    network = load_network(args.rundir)
    result = figures(network)
    network.write_touchstone(filename=str(args.rundir / "lna.s2p"))
    return result


def main(argv=None):
    run("post.sparams", measure, argv)


if __name__ == "__main__":
    main()
