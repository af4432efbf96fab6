# -----------------------------------------------------------------------------
# lna_model.py  Noise figure and S21 from the cancellation condition
# -----------------------------------------------------------------------------
import argparse
import json
import math
from pathlib import Path

import numpy as np

from post.common import run

BOLTZMANN = 1.380649e-23    # J/K
T_REF     = 290.0           # K
KELVIN    = 273.15
F_MODEL   = 1e9             # Hz

# Every admittance is its value at F_MODEL, a conductance plus a susceptance
# that scales with frequency. The branch from Y to Z is Rc in series with Cc.
COMPLEX = ["gm1_s", "y_g_s", "y_y_s", "gm3_s", "y_z_s", "y_fb_s", "af"]
REAL    = ["temp_c", "rs_ohm", "lg_h", "loss_r_ohm", "cin_f", "rf_ohm", "rc_ohm", "cc_f"]

# Noise groups: where each one enters the network and its density. Current
# groups are in A^2/Hz into a node from ground (one node) or from the first
# node into the second (two nodes). The follower's group is in V^2/Hz at the load.
NOISE_NODES = {
    "m1":       ("Y",),
    "match":    ("Y",),
    "rf":       ("G", "Y"),
    "gate":     ("G",),
    "rc":       ("Y", "Z"),
    "m3":       ("Z",),
    "m5":       ("Z",),
    "rl":       ("Z",),
    "sense":    ("Z",),
    "follower": ("OUT",),
}
NODES = {"G": 0, "Y": 1, "Z": 2}


# -- Parameters ---------------------------------------------------------------

def load(path):
    """Block parameters of one corner from the bench's JSON file."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path.name} is not JSON: {error.msg}") from None
    return check(data, path.name)


def check(data, name="parameters"):
    if not isinstance(data, dict):
        raise ValueError(f"{name} is not a table of parameters")
    params = {}
    for key in REAL:
        params[key] = number(data, key, name)
    for key in COMPLEX:
        value = data.get(key)
        if not (isinstance(value, list) and len(value) == 2):
            raise ValueError(f"{name}: {key} is not a [real, imaginary] pair")
        params[key] = complex(number({"re": value[0]}, "re", f"{name} {key}"),
                              number({"im": value[1]}, "im", f"{name} {key}"))

    noise = data.get("noise")
    if not isinstance(noise, dict) or set(noise) != set(NOISE_NODES):
        raise ValueError(f"{name}: noise must hold exactly the groups {', '.join(NOISE_NODES)}")
    params["noise"] = {key: number(noise, key, f"{name} noise") for key in NOISE_NODES}
    if any(value < 0 for value in params["noise"].values()):
        raise ValueError(f"{name}: a noise density is negative")

    for key in ["rs_ohm", "lg_h", "cin_f", "rf_ohm", "rc_ohm", "cc_f"]:
        if not params[key] > 0:
            raise ValueError(f"{name}: {key} must be positive")
    if params["temp_c"] + KELVIN <= 0:
        raise ValueError(f"{name}: temp_c is not physical")
    return params


def number(table, key, name):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}: {key} is missing or not a finite number")
    return float(value)


def at(value, frequency):
    # conductance fixed, susceptance proportional to frequency
    return complex(value.real, value.imag * frequency / F_MODEL)


# -- Network ------------------------------------------------------------------

def source_impedance(params, frequency):
    """Rs, the coupling capacitor and the gate inductor, with their series loss."""
    omega = 2 * math.pi * frequency
    return (params["rs_ohm"] + params["loss_r_ohm"]
            + 1j * omega * params["lg_h"] + 1 / (1j * omega * params["cin_f"]))


def nodal_matrix(params, frequency):
    """KCL at G, Y and Z, currents leaving each node."""
    omega = 2 * math.pi * frequency
    y_source = 1 / source_impedance(params, frequency)
    g_f = 1 / params["rf_ohm"]
    y_c = 1 / (params["rc_ohm"] + 1 / (1j * omega * params["cc_f"]))
    gm1, gm3 = at(params["gm1_s"], frequency), at(params["gm3_s"], frequency)
    y_g, y_y, y_z = (at(params[key], frequency) for key in ["y_g_s", "y_y_s", "y_z_s"])
    y_fb = at(params["y_fb_s"], frequency)

    return np.array([
        # G: source, gate load, Rf, feedback from Z
        [y_source + y_g + g_f, -g_f,              y_fb],
        # Y: M1 through its cascode, Rf, load at Y, branch to Z
        [gm1 - g_f,            g_f + y_y + y_c,   -y_c],
        # Z: M3 with M5, branch from Y, load at Z
        [gm3,                  -y_c,              y_z + y_c],
    ], dtype=complex)


def follower_gain(params, frequency):
    """Af, whose phase lead at F_MODEL comes from the output coupling's high-pass."""
    af = params["af"]
    lead = math.atan2(af.imag, af.real)
    if lead <= 0:
        return af
    omega_tau = 2 * math.pi * frequency / (2 * math.pi * F_MODEL * math.tan(lead))

    def high_pass(x):
        return 1j * x / (1 + 1j * x)

    return af * high_pass(omega_tau) / high_pass(1 / math.tan(lead))


def transfers(params, frequency):
    """Output voltage per unit current into each node, and per volt of source EMF."""
    inverse = np.linalg.inv(nodal_matrix(params, frequency))
    af = follower_gain(params, frequency)
    to_output = {node: af * inverse[NODES["Z"], index] for node, index in NODES.items()}
    to_output["EMF"] = to_output["G"] / source_impedance(params, frequency)
    return to_output


def stage_gain(params, frequency=F_MODEL):
    """A1, the voltage at Y over the voltage at G for the signal."""
    drive = np.array([1 / source_impedance(params, frequency), 0, 0], dtype=complex)
    voltages = np.linalg.solve(nodal_matrix(params, frequency), drive)
    return voltages[NODES["Y"]] / voltages[NODES["G"]]


def cancellation_ratio(params):
    """1 where M1's channel noise cancels at Z, with ideal passives."""
    gm3, rc, rf, rs = params["gm3_s"].real, params["rc_ohm"], params["rf_ohm"], params["rs_ohm"]
    # cancellation condition: gm3 Rc = 1 + Rf/Rs
    return gm3 * rc / (1 + rf / rs)


# -- Figures ------------------------------------------------------------------

def s21(params, frequency=F_MODEL):
    """Power gain into 50 ohm: twice the load voltage over the EMF."""
    return 2 * transfers(params, frequency)["EMF"]


def noise_budget(params, frequency=F_MODEL):
    """Output noise of each group in V^2/Hz, the source at 290 K first."""
    to_output = transfers(params, frequency)
    kelvin = params["temp_c"] + KELVIN
    budget = {
        "source": 4 * BOLTZMANN * T_REF * params["rs_ohm"] * abs(to_output["EMF"]) ** 2,
        "loss":   4 * BOLTZMANN * kelvin * params["loss_r_ohm"] * abs(to_output["EMF"]) ** 2,
    }
    for group, nodes in NOISE_NODES.items():
        density = params["noise"][group]
        if nodes == ("OUT",):
            budget[group] = density
        elif len(nodes) == 1:
            budget[group] = density * abs(to_output[nodes[0]]) ** 2
        else:
            leaving, entering = nodes
            budget[group] = density * abs(to_output[entering] - to_output[leaving]) ** 2
    return budget


def noise_figure(params, frequency=F_MODEL):
    budget = noise_budget(params, frequency)
    return sum(budget.values()) / budget["source"]


def figures(params):
    budget = noise_budget(params)
    total = sum(budget.values())
    return {
        "model_nf_db":        10 * math.log10(total / budget["source"]),
        "model_s21_db":       20 * math.log10(abs(s21(params))),
        "model_m1_share_pct": 100 * budget["m1"] / total,
        "model_cancel_ratio": cancellation_ratio(params),
        "model_a1":           abs(stage_gain(params)),
    }


# -- Command line -------------------------------------------------------------

def predict(argv):
    parser = argparse.ArgumentParser(prog="model.lna_model")
    parser.add_argument("parameters", type=Path)
    args = parser.parse_args(argv)
    return figures(load(args.parameters))


def main(argv=None):
    run("model.lna_model", predict, argv)


if __name__ == "__main__":
    main()
