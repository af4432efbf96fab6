# -----------------------------------------------------------------------------
# mismatch_split.py  S21 spread split by mismatch source
# -----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy  # noqa: E402

from post.common import spice_number  # noqa: E402

CONFIG       = "sweeps/crossings.toml"
CELLS        = "signoff/lna.toml"
BENCH        = "sp"
DECK         = "benches/sp.sp"
CORNERS      = {"ss_hot": 20, "x_ss_bcs_cold_108": 20}
FIGURES      = ["s21_db", "s21_band_db"]
GAIN_ROW     = "s21"
MOS          = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES     = ("rsil", "cap_cmim")
EVERY        = MOS + PASSIVES
EQUAL_DB     = 1e-4         # dB, spread allowed with every draw off
CSV_DB       = 1e-3         # dB, values.csv against post.log
TIMEOUT      = 3600         # s, one signoff invocation
SAME         = "gave the same"
PROBE_MODELS = "build/probe_models.spice"
BIAS_CELL    = "lna_bias"
BIAS_TEXT    = {"drawn": "both blocks extracted", "schematic": "core extracted, bias schematic"}

KIT_MODELS   = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models"
KIT_SIGMAS   = "sg13g2_moslv_mismatch.lib"
KIT_DEVICES  = "sg13g2_moslv_mod.lib"
KIT_PARAMS   = "sg13g2_moslv_parm.lib"

# Run name, what still draws, and the models set to mm_ok=0 in each netlist
# group. The kit's rsil draws gauss(1, 1, ...) standard deviations, so an
# rsil at mm_ok=0 still sits one sigma off its nominal value in every sample.
# An instance at mm_ok=0 also moves the draws of those after it, so the runs
# hold different samples and only their spreads compare.
VARIANTS = {
    "all":     ("MOS, rsil and MIM, as signoff draws", {}),
    "bias":    ("bias MOS, rsil and MIM",              {"core": MOS}),
    "core":    ("core MOS, rsil and MIM",              {"bias": MOS}),
    "mos":     ("MOS of core and bias",                {"core": PASSIVES, "bias": PASSIVES, "top": PASSIVES}),
    "passive": ("rsil and MIM",                        {"core": MOS, "bias": MOS, "top": MOS}),
    "none":    ("nothing (every sample equal)",        {"core": EVERY, "bias": EVERY, "top": EVERY}),
}

# Core devices of the extracted netlist, by model, gate and one diffusion
# net. Magic may give drain and source either way round.
CORE_DEVICES = [
    ("M1",  "sg13_lv_nmos", "G",    None),
    ("M1C", "sg13_lv_nmos", "VCAS", "Y"),
    ("M2",  "sg13_lv_pmos", "VBP",  None),
    ("M3",  "sg13_lv_nmos", "GS",   None),
    ("M4",  "sg13_lv_nmos", "VCAS", "Z"),
    ("M5",  "sg13_lv_pmos", "GP",   None),
    ("M6",  "sg13_lv_nmos", "FG",   None),
    ("M7",  "sg13_lv_nmos", "VBN",  None),
]


# Operating point printed in every sample: name, unit, ngspice expression.
# {M3} and the like stand for a core device's instance.
NODES = [
    ("op_vrb",     "mV", "(v(xlna.xbias.ns) - v(xlna.xbias.t1)) * 1e3"),
    ("op_i1",      "mA", "abs({M1}[ids]) * 1e3"),
    ("op_i3",      "mA", "abs({M3}[ids]) * 1e3"),
    ("op_i5",      "mA", "abs({M5}[ids]) * 1e3"),
    ("op_i6",      "mA", "abs({M6}[ids]) * 1e3"),
    ("op_rl_drop", "V",  "v(vdd) - v(xlna.z)"),
    ("op_z",       "V",  "v(xlna.z)"),
    ("op_out",     "V",  "v(xlna.out)"),
    ("op_m1",      "V",  "abs({M1}[vds]) - abs({M1}[vdss])"),
    ("op_m1c",     "V",  "abs({M1C}[vds]) - abs({M1C}[vdss])"),
    ("op_m3",      "V",  "abs({M3}[vds]) - abs({M3}[vdss])"),
    ("op_m4",      "V",  "abs({M4}[vds]) - abs({M4}[vdss])"),
    ("op_m5",      "V",  "abs({M5}[vds]) - abs({M5}[vdss])"),
    ("op_m7",      "V",  "abs({M7}[vds]) - abs({M7}[vdss])"),
]
CURRENTS = ["op_i1", "op_i3", "op_i5", "op_i6"]


class SplitError(Exception):
    pass


# -- Netlists -----------------------------------------------------------------

def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_instance(line):
    """(name, nodes, model, params) of a subcircuit instance, or None."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3:
        raise SplitError(f"cannot read the instance line {line!r}")
    params = {}
    for token in tokens[split:]:
        key, equals, value = token.partition("=")
        if not key or not value:
            raise SplitError(f"cannot read the parameter {token!r} of {tokens[0]}")
        params[key.lower()] = value
    return tokens[0], tokens[1:split - 1], tokens[split - 1], params


def format_instance(name, nodes, model, params):
    return " ".join([name, *nodes, model] + [f"{key}={value}" for key, value in params.items()])


def switch_off(text, models):
    """The netlist with mm_ok=0 on every instance of these models, and their count."""
    models = {model.lower() for model in models}
    lines, count = [], 0
    for line in logical_lines(text):
        instance = parse_instance(line)
        if instance and instance[2].lower() in models:
            name, nodes, model, params = instance
            params["mm_ok"] = "0"
            line = format_instance(name, nodes, model, params)
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def instances(text, models=MOS):
    models = {model.lower() for model in models}
    found = []
    for line in logical_lines(text):
        instance = parse_instance(line)
        if instance and instance[2].lower() in models:
            found.append(instance)
    return found


def core_devices(text):
    """Instance name of each core device, found by its model and nets."""
    devices = instances(text)
    names = {}
    for label, model, gate, diffusion in CORE_DEVICES:
        matches = [name for name, nodes, kind, _ in devices
                   if kind.lower() == model and len(nodes) == 4 and nodes[1] == gate
                   and (diffusion is None or diffusion in (nodes[0], nodes[2]))]
        if len(matches) != 1:
            raise SplitError(f"{label} ({model}, gate {gate}) matches {len(matches)} instances of the core netlist")
        names[label] = matches[0]
    return names


def probe(text, name, changes, orient=None):
    """The netlist with one instance moved to the probe model and given changes.

    With orient (drain and source nets) the instance is turned to match it,
    its junctions with it, so that the extraction and schematic copies agree.
    """
    lines, count = [], 0
    for line in logical_lines(text):
        instance = parse_instance(line)
        if instance and instance[0] == name:
            _, nodes, model, params = instance
            if orient and (nodes[0], nodes[2]) != tuple(orient):
                if (nodes[2], nodes[0]) != tuple(orient):
                    raise SplitError(f"{name} has drain and source {nodes[0]}, {nodes[2]}, not {', '.join(orient)}")
                nodes = [nodes[2], nodes[1], nodes[0], *nodes[3:]]
                for first, second in (("ad", "as"), ("pd", "ps")):
                    if first in params or second in params:
                        params[first], params[second] = params.get(second, "0"), params.get(first, "0")
            params.update(changes)
            line = format_instance(name, nodes, model + "_probe", params)
            count += 1
        lines.append(line)
    if count != 1:
        raise SplitError(f"instance {name} occurs {count} times")
    return "\n".join(lines) + "\n"


def schematic_files(root, path):
    """A schematic and every file that it includes, relative to the root."""
    files, queue = [], [Path(path)]
    while queue:
        name = queue.pop(0)
        if name in files:
            continue
        files.append(name)
        text = (root / name).read_text()
        for include in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
            queue.append(Path(os.path.normpath(name.parent / include)))
    return files


def schematic_instance(root, files, name, model):
    """The file and nodes of one named MOS instance among schematic files."""
    found = [(path, nodes) for path in files
             for instance, nodes, kind, _ in instances((root / path).read_text())
             if instance.lower() == name.lower() and kind.lower() == model]
    if len(found) != 1:
        raise SplitError(f"{name} ({model}) occurs {len(found)} times in the core schematic")
    return found[0]


# -- Kit ----------------------------------------------------------------------

def kit_sigmas(path):
    """Mismatch sigmas of the kit's low-voltage MOS, by model and parameter."""
    pattern = re.compile(r"\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)", re.IGNORECASE)
    sigmas = {}
    for match in pattern.finditer(Path(path).read_text()):
        sigmas[(f"sg13_lv_{match.group(1).lower()}", match.group(2).lower())] = spice_number(match.group(3))
    wanted = {(model, name) for model in MOS for name in ("delvto", "factuo", "dw", "dl")}
    if set(sigmas) != wanted:
        raise SplitError(f"{path} lacks {sorted(wanted - set(sigmas))}")
    return sigmas


def probe_models(path, params_path):
    """The kit's MOS subcircuits as *_probe, with delvto and factuo as parameters."""
    text = Path(path).read_text()
    blocks = []
    for model in MOS:
        match = re.search(rf"^\.subckt {model} d g s b\n(.*?)^\.ends\b.*$", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise SplitError(f"{path} holds no subcircuit {model}")
        body = match.group(1)
        body, delvto = re.subn(r"\bdelvto=0(?=\s|$)", "delvto=dvt", body, flags=re.MULTILINE)
        body, factuo = re.subn(r"\bfactuo=1(?=\s|$)", "factuo=fuo", body, flags=re.MULTILINE)
        body, include = re.subn(rf"^\.include {KIT_PARAMS}$", f".include {params_path}", body, flags=re.MULTILINE)
        if not delvto or delvto != factuo or include != 1:
            raise SplitError(f"{model} in {path} no longer sets delvto=0, factuo=1 and includes {KIT_PARAMS} once")
        blocks.append(f".subckt {model}_probe d g s b\n+ dvt=0 fuo=1\n{body}.ends {model}_probe\n")
    return "".join(blocks)


# -- Run folders --------------------------------------------------------------

def finite_number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise SplitError(f"{path} gives {name} no number") from None
    if not math.isfinite(value):
        raise SplitError(f"{path} gives {name} as {text}")
    return value


def read_figures(path):
    """Figures of a post.log, every line 'name = value'."""
    path = Path(path)
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if not match:
            raise SplitError(f"{path} line {number} is not 'name = value'")
        figures[match.group(1)] = finite_number(path, match.group(1), match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SplitError(f"{path} lacks {', '.join(missing)}")
    return figures


def nominal_run(spec):
    """Folder name and S21 of the nominal run, from the gain row of values.csv."""
    path = Path(spec) / "values.csv"
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SplitError(f"{path} has no columns row, where and value")
        rows = [row for row in reader if row["row"] == GAIN_ROW]
    if len(rows) != 1:
        raise SplitError(f"{path} holds {len(rows)} rows {GAIN_ROW}, so the nominal run is unknown")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise SplitError(f"{path} gives row {GAIN_ROW} no number") from None
    where = (rows[0]["where"] or "").strip()
    if not where:
        raise SplitError(f"{path} gives row {GAIN_ROW} no place")
    return where.replace(" ", "_").replace("=", "_"), value


def collect(spec, samples):
    """Figures of the nominal run and of every sample in the order of their
    seeds, from a run's spec folder."""
    spec = Path(spec)
    folder, gain = nominal_run(spec)
    nominal = read_figures(spec / BENCH / folder / "post.log")
    if abs(nominal["s21_db"] - gain) > CSV_DB:
        raise SplitError(f"{folder}: post.log gives s21_db {nominal['s21_db']}, values.csv {gain}")
    found = sorted(path.name for path in (spec / BENCH).glob(f"{folder}_sample_*"))
    wanted = [f"{folder}_sample_{index}" for index in range(1, samples + 1)]
    if found != sorted(wanted):
        raise SplitError(f"{spec / BENCH} holds {len(found)} sample runs of {folder}, {samples} wanted")
    return nominal, [read_figures(spec / BENCH / name / "post.log") for name in wanted]


def summary(nominal, samples, name):
    values = [sample[name] for sample in samples]
    return {
        "nominal": nominal[name],
        "least":   min(values),
        "mean":    statistics.fmean(values),
        "sigma":   statistics.stdev(values) if len(values) > 1 else 0.0,
        "spread":  max(values) - min(values),
    }


# -- Copies -------------------------------------------------------------------

def drop_cell(text, name):
    """A configuration without the [[cell]] table of one cell, so that
    signoff simulates that cell's schematic."""
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.strip() == "[[cell]]"]
    found = []
    for start in starts:
        end = next((index for index in range(start + 1, len(lines)) if lines[index].lstrip().startswith("[")),
                   len(lines))
        if any(re.fullmatch(rf'name\s*=\s*"{re.escape(name)}"\s*', line.strip()) for line in lines[start:end]):
            found.append((start, end))
    if len(found) != 1:
        raise SplitError(f"{CELLS} holds {len(found)} [[cell]] tables of {name}")
    start, end = found[0]
    return "".join(lines[:start] + lines[end:])


def netlist_groups(root, bias="drawn"):
    """Simulated netlists of the core and the bias, and the deck's other includes."""
    config = tomllib.loads((root / CELLS).read_text())
    pattern = config.get("library", {}).get("schematic")
    if not pattern:
        raise SplitError(f"{CELLS} has no [library] schematic")
    extracted = {cell["name"]: cell["extracted"] for cell in config.get("cell", []) if "extracted" in cell}
    schematics = {str(Path(pattern.format(cell=cell))) for cell in config["library"].get("cells", [])}
    groups = {
        "core":      [extracted.get("lna_core", pattern.format(cell="lna_core"))],
        "bias":      [extracted.get(BIAS_CELL, pattern.format(cell=BIAS_CELL))],
        "schematic": [pattern.format(cell="lna_core")],
    }
    deck = root / DECK
    includes = re.findall(r"^\.include\s+(\S+)", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    top = [str((deck.parent / name).resolve().relative_to(root.resolve())) for name in includes]
    groups["top"] = [name for name in top if name not in schematics]
    if bias == "schematic":
        groups["bias"] = [pattern.format(cell=BIAS_CELL)]
    elif bias != "drawn":
        raise SplitError(f"bias {bias!r} is neither drawn nor schematic")
    return groups


def copy_tree(root, destination, bias="drawn"):
    """Tracked files of the root and the build outputs that the benches read."""
    if destination.exists():
        shutil.rmtree(destination)
    listing = subprocess.run(["git", "-C", str(root), "ls-files", "-z"], capture_output=True, check=True)
    for name in listing.stdout.decode().split("\0"):
        if name:
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(root / name, target)

    config = tomllib.loads((root / CELLS).read_text())
    for cell in config.get("cell", []):
        for key in ("layout", "extracted"):
            if key not in cell:
                continue
            source = root / cell[key]
            if not source.is_file():
                raise SplitError(f"{source} is missing; run make extracted first")
            target = destination / cell[key]
            target.parent.mkdir(parents=True, exist_ok=True)
            # The layout is only read, so it is linked rather than copied.
            if key == "layout":
                try:
                    os.link(source, target)
                    continue
                except OSError:
                    pass
            shutil.copy2(source, target)
    if bias == "schematic":
        edit(destination / CELLS, lambda text: drop_cell(text, BIAS_CELL))


def edit(path, change):
    text = path.read_text()
    path.write_text(change(text))


def signoff(copy, corner, samples, at, jobs, equal=False):
    """One signoff sim of the sp bench in a copy; the spec folder of its runs.

    With equal set, signoff's refusal of samples that all came out the same
    is the expected outcome rather than a failure.
    """
    out = copy / "build" / "run"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    for entry in at:
        command += ["--at", entry]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=TIMEOUT)
    (copy / "build" / "signoff.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if equal and result.returncode == 1 and SAME in result.stdout + result.stderr:
        return out / "spec"
    if result.returncode != 0:
        last = (result.stderr or result.stdout).strip().splitlines()
        raise SplitError(f"signoff sim failed in {copy}: {last[-1] if last else 'no output'}")
    return out / "spec"


# -- Split runs ---------------------------------------------------------------

def run_split(root, out, groups, variants, at, jobs, bias):
    results = {}
    for variant in variants:
        _, switches = VARIANTS[variant]
        for corner, samples in CORNERS.items():
            copy = out / "split" / variant / corner
            copy_tree(root, copy, bias)
            for group, models in switches.items():
                count = 0
                for name in groups[group]:
                    text, found = switch_off((copy / name).read_text(), models)
                    (copy / name).write_text(text)
                    count += found
                # The top level may hold no MOS; the run with every draw off
                # shows anything left drawing.
                if not count and group != "top":
                    raise SplitError(f"the {group} netlist holds none of {', '.join(models)}")
            spec = signoff(copy, corner, samples, at, jobs, equal=variant == "none")
            results[(variant, corner)] = collect(spec, samples)
    return results


def print_split(results, variants, at, bias):
    where = "".join(f", {entry}" for entry in at)
    for corner, samples in CORNERS.items():
        print(f"\nS21 in {samples} mismatch samples at {corner}{where}, {BIAS_TEXT[bias]} (dB)\n")
        print(f"{'Run':<9}{'Draws':<38}{'Figure':<13}{'Nominal':>9}{'Least':>9}{'Mean':>9}{'Sigma':>8}{'Spread':>8}")
        for variant in variants:
            if (variant, corner) not in results:
                continue
            nominal, runs = results[(variant, corner)]
            for index, name in enumerate(FIGURES):
                figures = summary(nominal, runs, name)
                label = (variant, VARIANTS[variant][0]) if index == 0 else ("", "")
                print(f"{label[0]:<9}{label[1]:<38}{name:<13}{figures['nominal']:9.3f}{figures['least']:9.3f}"
                      f"{figures['mean']:9.3f}{figures['sigma']:8.3f}{figures['spread']:8.3f}")


def check_equal(results):
    failures = []
    for (variant, corner), (_, runs) in results.items():
        if variant != "none":
            continue
        for name in FIGURES:
            spread = summary(runs[0], runs, name)["spread"]
            if spread > EQUAL_DB:
                failures.append(f"with every draw off, {name} still spans {spread:.4f} dB at {corner}")
    return failures


# -- Operating point by sample ------------------------------------------------

def node_probes(names):
    """ngspice lines that print the operating point, one value a line."""
    paths = {}
    for label, model, _, _ in CORE_DEVICES:
        paths[label] = f"@n.xlna.xcore.{names[label].lower()}.n{model}"
    lines = ["op"]
    for name, _, expression in NODES:
        lines.append(f"let {name} = {expression.format(**paths)}")
    lines += [f"print {name}" for name, _, _ in NODES]
    return "\n".join(lines) + "\n"


def add_probes(text, probes):
    """The deck with the probes run first in its control block."""
    count = len(re.findall(r"^\.control\s*$", text, re.MULTILINE))
    if count != 1:
        raise SplitError(f"{DECK} holds {count} .control lines")
    return re.sub(r"^\.control\s*$", lambda match: match.group(0) + "\n" + probes.rstrip("\n"), text,
                  count=1, flags=re.MULTILINE)


def read_nodes(path):
    """Operating point of one run, from ngspice's printed 'name = value' lines."""
    path = Path(path)
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(op_[a-z0-9_]+)\s*=\s*(\S+)", line.strip())
        if not match:
            continue
        name = match.group(1)
        if name in found:
            raise SplitError(f"{path} prints {name} twice")
        found[name] = finite_number(path, name, match.group(2))
    missing = [name for name, _, _ in NODES if name not in found]
    if missing:
        raise SplitError(f"{path} lacks {', '.join(missing)}")
    return found


def worst_and_best(rows, figure):
    """Indices of the rows with the least and the greatest figure."""
    if not rows:
        raise SplitError("no samples to compare")
    values = [row[figure] for row in rows]
    return values.index(min(values)), values.index(max(values))


def current_fit(rows, figure):
    """Least-squares dB per percent of each current, their sum (every current
    moved together) and the fit's R squared."""
    if len(rows) < len(CURRENTS) + 2:
        raise SplitError(f"{len(rows)} samples are too few to fit {figure} on {len(CURRENTS)} currents")
    logs = numpy.array([[math.log(row[name]) for name in CURRENTS] for row in rows])
    values = numpy.array([row[figure] for row in rows])
    matrix = numpy.column_stack([logs - logs.mean(axis=0), numpy.ones(len(rows))])
    coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise SplitError(f"the currents of the samples do not separate in the fit of {figure}")
    residual = values - matrix @ coefficients
    total = ((values - values.mean()) ** 2).sum()
    slopes = [float(value) / 100 for value in coefficients[:len(CURRENTS)]]
    return slopes, sum(slopes), 1 - float((residual ** 2).sum() / total) if total else 0.0


def relative_sigma(rows, name, against=None):
    """Sigma in percent of a current, or of its ratio to another."""
    values = [math.log(row[name] / (row[against] if against else 1.0)) for row in rows]
    return 100 * statistics.stdev(values)


def run_nodes(root, out, groups, at, jobs, bias):
    names = core_devices((root / groups["core"][0]).read_text())
    probes = node_probes(names)
    results = {}
    for corner, samples in CORNERS.items():
        copy = out / "nodes" / corner
        copy_tree(root, copy, bias)
        edit(copy / DECK, lambda text: add_probes(text, probes))
        spec = signoff(copy, corner, samples, at, jobs)
        nominal, runs = collect(spec, samples)
        folder, _ = nominal_run(spec)
        nominal.update(read_nodes(spec / BENCH / folder / "run.log"))
        for index, figures in enumerate(runs, start=1):
            figures.update(read_nodes(spec / BENCH / f"{folder}_sample_{index}" / "run.log"))
        results[corner] = (nominal, runs)
    return results


def print_nodes(results, at, bias):
    where = "".join(f", {entry}" for entry in at)
    columns = [("s21_band_db", "Band", 7, 3), ("s21_db", "S21", 7, 3)] + [
        (name, name[3:].replace("_", " ").upper() if name[3] == "m" else name[3:].replace("_", " "),
         9 if unit == "mV" else 8, 1 if unit == "mV" else 3) for name, unit, _ in NODES]
    for corner, (nominal, runs) in results.items():
        print(f"\nOperating point of each sample at {corner}{where}, {BIAS_TEXT[bias]}, least band first")
        print("(band and S21 in dB, vrb across RB in mV, currents in mA, drop, nodes and margins Vds - Vdsat in V)\n")
        print(f"{'Sample':<8}" + "".join(f"{title:>{width}}" for _, title, width, _ in columns))
        order = sorted(range(len(runs)), key=lambda index: runs[index]["s21_band_db"])
        for label, row in [("nominal", nominal)] + [(str(index + 1), runs[index]) for index in order]:
            print(f"{label:<8}" + "".join(f"{row[name]:{width}.{digits}f}" for name, _, width, digits in columns))
        worst, best = worst_and_best(runs, "s21_band_db")
        print(f"{'w - b':<8}" + "".join(f"{runs[worst][name] - runs[best][name]:{width}.{digits}f}"
                                        for name, _, width, digits in columns))
        print(f"\nWorst sample {worst + 1}, best {best + 1}. Sigma in percent: vrb {relative_sigma(runs, 'op_vrb'):.2f}, "
              + ", ".join(f"{name[3:]} {relative_sigma(runs, name):.2f} ({relative_sigma(runs, name, 'op_vrb'):.2f} "
                          f"against vrb)" for name in CURRENTS))
        for figure in ("s21_db", "s21_band_db"):
            slopes, common, fit = current_fit(runs, figure)
            print(f"{figure}: sigma {statistics.stdev(row[figure] for row in runs):.3f} dB; dB per percent of "
                  + ", ".join(f"{name[3:]} {slope:+.4f}" for name, slope in zip(CURRENTS, slopes))
                  + f"; every current together {common:+.4f}; R squared {fit:.3f}")


# -- Sensitivity --------------------------------------------------------------

def sensitivity_plan(root, groups):
    """Devices, and the probe runs (device, kind, changes, sigma) for each."""
    sigmas = kit_sigmas(KIT_MODELS / KIT_SIGMAS)
    core_text = (root / groups["core"][0]).read_text()
    found = {name: (nodes, model.lower(), params) for name, nodes, model, params in instances(core_text)}
    devices = []
    for label, name in core_devices(core_text).items():
        schematic = None
        if groups["schematic"] != groups["core"]:
            # The extraction is checked against the schematic, so both copies get the change.
            files = schematic_files(root, groups["schematic"][0])
            schematic = schematic_instance(root, files, "X" + label, found[name][1])
        devices.append({"label": label, "name": name, "group": "core", "schematic": schematic})
    for name, nodes, model, params in instances((root / groups["bias"][0]).read_text()):
        found[name] = (nodes, model.lower(), params)
        devices.append({"label": name[1:], "name": name, "group": "bias", "schematic": None})
    for device in devices:
        device["nodes"], device["model"], device["params"] = found[device["name"]]

    plan = [(None, "none", {}, 0.0)]
    for device in devices:
        params, model = device["params"], device["model"]
        length = spice_number(params["l"])
        area = spice_number(params.get("m", "1")) * spice_number(params["w"]) * length * 1e12
        dl = sigmas[(model, "dl")]
        dvt = sigmas[(model, "delvto")] / math.sqrt(area)
        duo = sigmas[(model, "factuo")] / math.sqrt(area)
        plan += [
            (device, "l",  {"l": f"{length + dl:.6g}"}, dl),
            (device, "vt", {"dvt": f"{dvt:.6g}"}, dvt),
            (device, "uo", {"fuo": f"{1 + duo:.8g}"}, duo),
        ]
    # The probe model with no change must give the reference, for each kind.
    for model in MOS:
        device = next(device for device in devices if device["model"] == model)
        plan.append((device, "same", {}, 0.0))
    return devices, plan


def run_sensitivity(root, out, at, jobs, corner):
    """Probe runs at one corner, on the bias schematic, whose devices have names."""
    groups = netlist_groups(root, "schematic")
    devices, plan = sensitivity_plan(root, groups)
    models = probe_models(KIT_MODELS / KIT_DEVICES, KIT_MODELS / KIT_PARAMS)

    def one(index):
        device, kind, changes, _ = plan[index]
        label = device["label"] if device else "reference"
        copy = out / "sensitivity" / corner / f"{index:03d}_{label}_{kind}"
        copy_tree(root, copy, "schematic")
        if device:
            orient = None
            if device["schematic"]:
                path, nodes = device["schematic"]
                orient = (nodes[0], nodes[2])
                edit(copy / path, lambda text: probe(text, "X" + device["label"], changes))
            edit(copy / groups[device["group"]][0], lambda text: probe(text, device["name"], changes, orient))
            # signoff rewrites cell netlists and drops their .if and .include
            # cards, so the probe models reach ngspice through the header.
            (copy / PROBE_MODELS).write_text(models)
            edit(copy / CONFIG, lambda text: text + f'\n[spice]\ninclude = ["{PROBE_MODELS}"]\n')
        spec = signoff(copy, corner, 0, at, 1)
        nominal, _ = collect(spec, 0)
        return nominal

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        figures = list(pool.map(one, range(len(plan))))
    return corner, devices, plan, figures


def print_sensitivity(corner, devices, plan, figures, split, at):
    reference = figures[0]
    shifts = {}
    for (device, kind, _, sigma), result in zip(plan, figures):
        if device:
            shifts[(device["name"], kind)] = ({name: result[name] - reference[name] for name in FIGURES}, sigma)

    for device, kind, _, _ in plan:
        if kind == "same" and any(abs(value) > EQUAL_DB for value in shifts[(device["name"], kind)][0].values()):
            raise SplitError(f"the probe model on {device['label']} with no change does not reproduce the reference")

    where = "".join(f", {entry}" for entry in at)
    print(f"\nS21 at 1 GHz and least S21 in the band for one sigma of each draw, one instance at a time,")
    print(f"at {corner}{where}, {BIAS_TEXT['schematic']} "
          f"(reference {reference['s21_db']:.4f} dB, band {reference['s21_band_db']:.4f} dB)\n")
    print(f"{'Device':<8}{'Instance':<10}{'w (um)':>8}{'l (um)':>8}{'sVT (mV)':>10}{'suo (%)':>9}"
          f"{'S21 l':>8}{'S21 VT':>8}{'S21 uo':>8}{'Band l':>8}{'Band VT':>8}{'Band uo':>8}{'RSS':>8}{'RSS band':>10}")
    totals = {"core": [0.0, 0.0], "bias": [0.0, 0.0]}
    rows = []
    for device in devices:
        label, name, group, params = device["label"], device["name"], device["group"], device["params"]
        gain = {kind: shifts[(name, kind)][0]["s21_db"] for kind in ("l", "vt", "uo")}
        band = {kind: shifts[(name, kind)][0]["s21_band_db"] for kind in ("l", "vt", "uo")}
        rss = math.sqrt(sum(value ** 2 for value in gain.values()))
        rss_band = math.sqrt(sum(value ** 2 for value in band.values()))
        totals[group][0] += rss ** 2
        totals[group][1] += rss_band ** 2
        rows.append((rss, rss_band, label))
        print(f"{label:<8}{name:<10}{spice_number(params['w']) * 1e6:8.2f}{spice_number(params['l']) * 1e6:8.3f}"
              f"{shifts[(name, 'vt')][1] * 1e3:10.2f}{shifts[(name, 'uo')][1] * 100:9.3f}"
              + "".join(f"{gain[kind]:8.4f}" for kind in ("l", "vt", "uo"))
              + "".join(f"{band[kind]:8.4f}" for kind in ("l", "vt", "uo"))
              + f"{rss:8.4f}{rss_band:10.4f}")

    print(f"\nRoot sum of squares against the sampled sigma at {corner} (dB)\n")
    print(f"{'MOS':<8}{'S21':>8}{'Band':>8}{'Run':>8}{'S21':>8}{'Band':>8}")
    totals["every"] = [totals["core"][0] + totals["bias"][0], totals["core"][1] + totals["bias"][1]]
    for group, run in (("core", "core"), ("bias", "bias"), ("every", "mos")):
        gain, band = totals[group]
        sampled = split.get((run, corner))
        if sampled:
            nominal, runs = sampled
            measured = (f"{summary(nominal, runs, 's21_db')['sigma']:8.3f}"
                        f"{summary(nominal, runs, 's21_band_db')['sigma']:8.3f}")
        else:
            measured = f"{'not run':>16}"
        print(f"{group:<8}{math.sqrt(gain):8.3f}{math.sqrt(band):8.3f}{run:>8}{measured}")
    for title, index in (("S21 at 1 GHz", 0), ("the band", 1)):
        largest = sorted(rows, key=lambda row: row[index], reverse=True)[:6]
        print(f"Largest contributors to {title} at {corner} (dB): "
              + ", ".join(f"{row[2]} {row[index]:.3f}" for row in largest))


# -- Command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweeps/mismatch_split.py")
    parser.add_argument("--out", type=Path, default=Path("build/mismatch_split"))
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="passed to every signoff sim, for example code=2")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--bias", choices=sorted(BIAS_TEXT), default="drawn",
                        help="bias netlist of the split and operating-point runs")
    parser.add_argument("--no-nodes", action="store_true")
    parser.add_argument("--no-sensitivity", action="store_true")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    root = Path.cwd()
    variants = [name for name in args.variants.split(",") if name]
    unknown = [name for name in variants if name not in VARIANTS]
    if unknown:
        parser.error(f"unknown runs {', '.join(unknown)}; known: {', '.join(VARIANTS)}")
    out = args.out if args.out.is_absolute() else root / args.out

    failures = []
    try:
        groups = netlist_groups(root, args.bias)
        split = run_split(root, out, groups, variants, args.at, args.jobs, args.bias)
        print_split(split, variants, args.at, args.bias)
        failures += check_equal(split)
        if not args.no_nodes:
            print_nodes(run_nodes(root, out, groups, args.at, args.jobs, args.bias), args.at, args.bias)
        if not args.no_sensitivity:
            for corner in CORNERS:
                print_sensitivity(*run_sensitivity(root, out, args.at, args.jobs, corner), split, args.at)
    except (OSError, SplitError, KeyError, ValueError, subprocess.SubprocessError, tomllib.TOMLDecodeError) as error:
        failures.append(" ".join(str(error).split()))
    for failure in failures:
        print(f"mismatch_split: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
