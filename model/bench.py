# -----------------------------------------------------------------------------
# bench.py  Block parameters, model and transistor figures at one corner
# -----------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import lna_model
from post.common import run
from post.noise import entry, noise_factor, read_mos, read_noise

BAND       = [0.3e9, 1e9, 2.2e9]    # Hz
PROBE      = 1.0                    # ohm
HOLD       = 1e-6                   # ohm
REST_FLOOR = 1e-3                   # share of a probe's total
NGSPICE_TIMEOUT = 600               # s

RSIL_LINE = re.compile(r"\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*rmod_rsil)\b")


# -- Decks --------------------------------------------------------------------

BLOCKS = """model block benches
.include {header}
.include {netlist}
.include {root}/spice/lna_lg.spice

VDD vdd 0 {{vdd}}
{trim}
XCORE G OUT vdd 0 VBP VBN VCAS VBS Y Z SC GS YC FG Y1 GP lna_core
XBIAS vdd 0 VBP VBN VCAS VBS trim1 trim0 en enb lna_bias

* follower's own load, as in the LNA
XCOUT1 OUT p2 cap_cmim w=75u l=75u
XCOUT2 OUT p2 cap_cmim w=75u l=75u
XCOUT3 OUT p2 cap_cmim w=75u l=75u
RLOAD p2 0 50 noisy=0

* G, Y and Z each held or driven through 1 F, or probed by 1 ohm
RHG G hg {{rg}} noisy=0
CHG hg tg 1
VTG tg 0 dc 0 ac {{ag}}
RHY Y hy {{ry}} noisy=0
CHY hy ty 1
VTY ty 0 dc 0 ac {{ay}}
RHZ Z hz {{rz}} noisy=0
CHZ hz tz 1
VTZ tz 0 dc 0 ac {{az}}
.param rg={hold} ry={hold} rz={hold} ag=0 ay=0 az=0

* input network alone, driven by 1 A
XCIN1 ci 0 cap_cmim w=75u l=75u
XCIN2 ci 0 cap_cmim w=75u l=75u
XCIN3 ci 0 cap_cmim w=75u l=75u
XCIN4 ci 0 cap_cmim w=75u l=75u
ICI 0 ci dc 0 ac 1
RCI ci 0 1e12
XLGT li 0 lna_lg
ILI 0 li dc 0 ac 1

.control
listing expand > listing.txt
set numdgt=10

* admittances at G, Y and Z
alterparam ag=1
reset
ac lin 1 {f} {f}
print i(vtg) i(vty) i(vtz) v(p2) v(ci) v(li) > drive_g.txt
alterparam ag=0
alterparam ay=1
reset
ac lin 1 {f} {f}
print i(vtg) i(vty) i(vtz) v(p2) > drive_y.txt
alterparam ay=0
alterparam az=1
reset
ac lin 1 {f} {f}
print i(vtg) i(vty) i(vtz) v(p2) > drive_z.txt
alterparam az=0

* noise currents into G, Y and Z, and the follower's at the load
alterparam rg={probe}
reset
noise v(g) vtg lin 1 {f} {f} 1
print all > noise_g.txt
alterparam rg={hold}
alterparam ry={probe}
reset
noise v(y) vtg lin 1 {f} {f} 1
print all > noise_y.txt
alterparam ry={hold}
alterparam rz={probe}
reset
noise v(z) vtg lin 1 {f} {f} 1
print all > noise_z.txt
alterparam rz={hold}
reset
noise v(p2) vtg lin 1 {f} {f} 1
print all > noise_out.txt
.endc
.end
"""

LNA = """model transistor reference
.include {header}
.include {netlist}
.include {root}/spice/lna.spice
.include {root}/spice/lna_lg.spice

VDD vdd 0 {{vdd}}
{trim}

* source at the bench temperature, load noise excluded
VS e1 0 dc 0 ac 1
RS e1 p1 50
RLOAD p2 0 50 noisy=0
XLNA p1 p2 vdd 0 trim1 trim0 en enb stp stpb lna

.control
set numdgt=10
{runs}
.endc
.end
"""

TRIM = """
* trim pins from one code, 0 to 3, TRIM1 its high bit
.param code={code} bit1={{floor(code/2)}} bit0={{code-2*floor(code/2)}}
VTRIM1 trim1 0 {{vdd*bit1}}
VTRIM0 trim0 0 {{vdd*bit0}}

* power-down pins from one code, EN its high bit and ENB its low; the model
* is of the running LNA, so only code 2 (EN = 1, ENB = 0) is taken
.param pins=2 en={{floor(pins/2)}} enb={{pins-2*floor(pins/2)}}
VEN en 0 {{vdd*en}}
VENB enb 0 {{vdd*enb}}

* gain-step pins from one code, STEP its high bit and STEPB its low; the
* model is of the full-gain state, so only code 1 (STEP = 0, STEPB = 1) is
* taken
.param atten=1 stp={{floor(atten/2)}} stpb={{atten-2*floor(atten/2)}}
VSTEP stp 0 {{vdd*stp}}
VSTEPB stpb 0 {{vdd*stpb}}"""

LNA_RUN = """ac lin 1 {f} {f}
print v(p2) > lna_ac_{index}.txt
noise v(p2) VS lin 1 {f} {f} 1
print all > lna_noise_{index}.txt"""


def write_decks(rundir, root, header, netlist, code):
    common = {"root": root, "header": header, "netlist": netlist, "trim": TRIM.format(code=code)}
    (rundir / "blocks.sp").write_text(BLOCKS.format(
        **common, f=f"{lna_model.F_MODEL:g}", probe=f"{PROBE:g}", hold=f"{HOLD:g}"))
    runs = "\n".join(LNA_RUN.format(f=f"{frequency:g}", index=index) for index, frequency in enumerate(BAND))
    (rundir / "lna.sp").write_text(LNA.format(**common, runs=runs))


def simulate(rundir, deck):
    log = rundir / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=rundir, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ValueError(f"ngspice on {deck} ran out of time") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE) \
            or "Simulation interrupted" in text:
        raise ValueError(f"ngspice failed on {deck}, see {log.name}")


# -- Reading ------------------------------------------------------------------

def read_printed(path):
    """Values of `print` lines as complex numbers, by lower-case name."""
    path = Path(path)
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        name, equals, text = line.partition("=")
        parts = text.split(",")
        try:
            value = complex(*(float(part) for part in parts)) if equals and len(parts) in (1, 2) else None
        except ValueError:
            value = None
        if value is None or not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ValueError(f"{path.name} line {number} is not 'name = value'")
        key = name.strip().lower()
        if key in values:
            raise ValueError(f"{path.name} repeats {key}")
        values[key] = value
    return values


def read_rsil(path):
    """rsil devices of a `listing expand` output as (name, net, net)."""
    devices = []
    for line in Path(path).read_text().splitlines():
        match = RSIL_LINE.match(line.lower())
        if match:
            name, first, _body, second, _thermal, _model = match.groups()
            devices.append((name, first, second))
    if not devices:
        raise ValueError(f"{Path(path).name} holds no rsil device")
    return devices


def chain(resistors, start, end):
    """Names of the rsil units in series from one net to another."""
    degree = {}
    for _name, first, second in resistors:
        for net in (first, second):
            degree[net] = degree.get(net, 0) + 1

    def neighbours(net, used):
        return [(name, second if first == net else first) for name, first, second in resistors
                if net in (first, second) and name not in used]

    def walk(name, net):
        # through nets that join exactly two units, until the end net
        names = [name]
        while net != end:
            steps = neighbours(net, names)
            if degree[net] != 2 or len(steps) != 1:
                return None
            name, net = steps[0]
            names.append(name)
        return names

    found = [names for names in (walk(*step) for step in neighbours(start, [])) if names]
    if len(found) != 1:
        raise ValueError(f"no single rsil chain from {start} to {end}")
    return found[0]


# -- Block parameters ---------------------------------------------------------

def admittances(rundir):
    """Y matrix of the core at G, Y and Z, currents into the nodes."""
    nodes = ["g", "y", "z"]
    matrix = np.zeros((3, 3), dtype=complex)
    runs = {}
    for column, node in enumerate(nodes):
        printed = read_printed(rundir / f"drive_{node}.txt")
        runs[node] = printed
        for row, held in enumerate(nodes):
            # ngspice counts a source's current from its + node through the source
            matrix[row, column] = -printed[f"i(vt{held})"]
    return matrix, runs


def group_density(entries, names, path):
    return sum(entry(entries, "onoise_" + name, path) ** 2 for name in names)


def probe_groups(path, groups, node_admittance):
    """Current densities into a probed node, one per group and the rest."""
    entries = read_noise(path)
    total = entry(entries, "onoise_spectrum", path) ** 2
    scale = abs(1 / PROBE + node_admittance) ** 2
    densities = {group: group_density(entries, names, path) * scale for group, names in groups.items()}
    rest = total * scale - sum(densities.values())
    if rest < -REST_FLOOR * total * scale:
        raise ValueError(f"{path.name}: the named groups exceed the total noise")
    return densities, max(rest, 0.0)


def device_groups(rundir):
    mos = read_mos(rundir / "listing.txt")
    rsil = read_rsil(rundir / "listing.txt")

    def mos_on(gate=None, diffusion=None, kind=None):
        names = [device["name"] for device in mos
                 if (gate is None or device["gate"] == gate)
                 and (diffusion is None or diffusion in (device["drain"], device["source"]))]
        if not names:
            raise ValueError(f"no MOS with gate {gate} and a diffusion on {diffusion}")
        return names

    nmos_m1 = mos_on(gate="g", diffusion="y1")
    sense_m3 = mos_on(gate="gs", diffusion="sc")
    bleed_m5 = [name for name in mos_on(diffusion="z") if "pmos" in name]
    if not bleed_m5:
        raise ValueError("no PMOS with a diffusion on z")
    return {
        "m1": nmos_m1,
        "m3": sense_m3,
        "m5": bleed_m5,
        "rf": chain(rsil, "g", "y"),
        "rc": chain(rsil, "yc", "z"),
        "rl": chain(rsil, "vdd", "z"),
    }


def from_matrix(matrix, af, z_cin, z_lg, temp_c):
    """Named block parameters from the core's Y matrix at G, Y and Z."""
    (y_gg, y_gy, y_gz), (y_yg, y_yy, y_yz), (y_zg, _y_zy, y_zz) = matrix
    omega = 2 * math.pi * lna_model.F_MODEL

    # Rf is the only path between G and Y, and Cc with Rc the only one between Y and Z
    g_f = -y_gy
    z_c = 1 / -y_yz
    return {
        "temp_c":     temp_c,
        "rs_ohm":     50.0,
        "cin_f":      -1 / (omega * z_cin.imag),
        "lg_h":       z_lg.imag / omega,
        "loss_r_ohm": z_lg.real + z_cin.real,
        "rf_ohm":     1 / g_f.real,
        "gm1_s":      y_yg + g_f,
        "y_g_s":      y_gg - g_f,
        "y_y_s":      y_yy - g_f + y_yz,
        "rc_ohm":     z_c.real,
        "cc_f":       -1 / (omega * z_c.imag),
        "gm3_s":      y_zg,
        "y_z_s":      y_zz + y_yz,
        "y_fb_s":     y_gz,
        "af":         af,
    }


def block_parameters(rundir, temp_c):
    matrix, runs = admittances(rundir)
    params = from_matrix(matrix, runs["z"]["v(p2)"], runs["g"]["v(ci)"], runs["g"]["v(li)"], temp_c)

    # noise by connectivity
    groups = device_groups(rundir)
    at_g, rest_g = probe_groups(rundir / "noise_g.txt", {"rf": groups["rf"]}, matrix[0, 0])
    at_y, rest_y = probe_groups(rundir / "noise_y.txt",
                                {key: groups[key] for key in ["m1", "rf", "rc"]}, matrix[1, 1])
    at_z, rest_z = probe_groups(rundir / "noise_z.txt",
                                {key: groups[key] for key in ["m3", "m5", "rl", "rc"]}, matrix[2, 2])
    out = read_noise(rundir / "noise_out.txt")
    params["noise"] = {
        "m1":       at_y["m1"],
        "match":    rest_y,
        "rf":       at_y["rf"],
        "gate":     rest_g,
        "rc":       at_z["rc"],
        "m3":       at_z["m3"],
        "m5":       at_z["m5"],
        "rl":       at_z["rl"],
        "sense":    rest_z,
        "follower": entry(out, "onoise_spectrum", rundir / "noise_out.txt") ** 2,
    }

    for key, value in params.items():
        if isinstance(value, complex):
            params[key] = [value.real, value.imag]
    return params


# -- Transistors --------------------------------------------------------------

def transistor_figures(rundir, temp_c):
    """S21 and noise figure of the whole LNA at each band frequency."""
    rows = []
    for index, frequency in enumerate(BAND):
        printed = read_printed(rundir / f"lna_ac_{index}.txt")
        path = rundir / f"lna_noise_{index}.txt"
        entries = read_noise(path, frequency)
        total = entry(entries, "onoise_spectrum", path)
        source = entry(entries, "onoise_rs", path)
        rows.append({
            "frequency": frequency,
            "s21_db": 20 * math.log10(abs(2 * printed["v(p2)"])),
            "nf_db": noise_figure_db(total, source, temp_c),
        })
    return rows


def noise_figure_db(total, source, temp_c):
    """Noise figure from the output densities (V/sqrt(Hz)) of all and of the source."""
    if not 0 < source <= total:
        raise ValueError(f"source noise {source:g} is not within the total {total:g}")
    return 10 * math.log10(noise_factor(total, source, temp_c))


# -- Bench --------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def measure():
    rundir = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    try:
        temp_c = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise ValueError("SIGNOFF_TEMP is not a number") from None
    root = Path.cwd().resolve()
    code = os.environ.get("SIGNOFF_CODE", "1")
    if code not in ("0", "1", "2", "3"):
        raise ValueError(f"SIGNOFF_CODE={code!r} is no trim code from 0 to 3")
    pins = os.environ.get("SIGNOFF_PINS", "2")
    if pins not in ("2", "2.0"):
        raise ValueError(f"SIGNOFF_PINS={pins!r}: the model is of the running LNA, pins code 2")

    write_decks(rundir, root, header, netlist, int(code))
    simulate(rundir, "blocks.sp")
    simulate(rundir, "lna.sp")

    params = block_parameters(rundir, temp_c)
    (rundir / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    model = lna_model.load(rundir / "params.json")
    transistors = transistor_figures(rundir, temp_c)

    band = []
    for row in transistors:
        band.append({**row,
                     "model_s21_db": 20 * math.log10(abs(lna_model.s21(model, row["frequency"]))),
                     "model_nf_db": 10 * math.log10(lna_model.noise_figure(model, row["frequency"]))})
    lines = ["frequency_hz,s21_db,model_s21_db,nf_db,model_nf_db"]
    lines += [f"{row['frequency']:g},{row['s21_db']:.4f},{row['model_s21_db']:.4f},"
              f"{row['nf_db']:.4f},{row['model_nf_db']:.4f}" for row in band]
    (rundir / "model_band.csv").write_text("\n".join(lines) + "\n")

    at_model = next(row for row in band if row["frequency"] == lna_model.F_MODEL)
    results = lna_model.figures(model)
    results.update({
        "nf_db":      at_model["nf_db"],
        "s21_db":     at_model["s21_db"],
        "nf_gap_db":  abs(results["model_nf_db"] - at_model["nf_db"]),
        "s21_gap_db": abs(results["model_s21_db"] - at_model["s21_db"]),
        "band_nf_gap_db":  max(abs(row["model_nf_db"] - row["nf_db"]) for row in band),
        "band_s21_gap_db": max(abs(row["model_s21_db"] - row["s21_db"]) for row in band),
    })
    return results


def main():
    run("model.bench", lambda _argv: measure(), [])


if __name__ == "__main__":
    main()
