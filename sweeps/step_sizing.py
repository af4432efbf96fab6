# -----------------------------------------------------------------------------
# step_sizing.py  Full-gain cost and step of one sizing of lna_step
# -----------------------------------------------------------------------------
# Each sizing is run in a copy under build/step_sizing/NAME: instance lines
# of spice/lna_step.spice are edited there (--edit 'PATTERN KEY=VALUE ...',
# PATTERN a regular expression on the instance name), and the sp bench runs
# at the four corners in both states (atten=1 full gain, atten=2 the step).
# The reference is the LNA without the step: the same copy with lna_step
# replaced by the former Cout, three 75 um units from OUT to RFOUT. Each
# copy simulates lna_step from its schematic, whatever its layout.
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from post.sparams import BAND_LOW, BAND_TOP, F_GAIN, db, load_network, value_at, worst_in_band  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FORMER_COUT = "\n".join(f"XCOUT{k} OUT RFOUT cap_cmim w=75u l=75u" for k in (1, 2, 3))


def schematic_step(config):
    """lna.toml without lna_step's layout entry, so that the copy simulates the edited schematic."""
    text = config.read_text()
    block = re.search(r'\[\[cell\]\]\nname += "lna_step"\n(?:[a-z]+ += .*\n)+', text)
    if block is None:
        raise ValueError(f"{config} has no [[cell]] entry of lna_step")
    config.write_text(text.replace(block.group(0), ""))


def copy_tree(dest):
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                           check=True, capture_output=True, text=True).stdout.split()
    for name in files:
        if (ROOT / name).is_file():
            (dest / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, dest / name)
    for built in ["build/gds", "build/extracted", "build/device_cap"]:
        if (ROOT / built).exists():
            shutil.copytree(ROOT / built, dest / built)


def edit_instances(text, edits):
    """Set KEY=VALUE on every instance line whose name matches PATTERN."""
    for edit in edits:
        pattern, *pairs = edit.split()
        if not pairs:
            raise ValueError(f"edit '{edit}' sets nothing")
        hits = 0
        lines = text.splitlines()
        for index, line in enumerate(lines):
            name = line.split()[0] if line.strip() else ""
            if not name.upper().startswith("X") or not re.fullmatch(pattern, name):
                continue
            hits += 1
            for pair in pairs:
                key, value = pair.split("=", 1)
                if not re.search(rf"\b{key}=\S+", line):
                    raise ValueError(f"{name} has no parameter {key}")
                line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
            lines[index] = line
        if hits == 0:
            raise ValueError(f"no instance of lna_step matches {pattern}")
        text = "\n".join(lines) + "\n"
    return text


def replace_lines(text, replacements):
    lines = text.splitlines()
    for replacement in replacements:
        name, new = replacement.split("=", 1)
        where = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(where) != 1:
            raise ValueError(f"lna_step has {len(where)} lines of instance {name}")
        lines[where[0]] = new
    return "\n".join(lines) + "\n"


def run_sp(copy, states):
    at = ",".join(str(state) for state in states)
    result = subprocess.run(
        ["signoff", "sim", "signoff/lna.toml", "sp", "--corner", ",".join(CORNERS),
         "--at", f"atten={at}", "--samples", "0", "-j", "8", "--out", "build/run"],
        cwd=copy, capture_output=True, text=True)
    (copy / "build" / "sim.log").write_text(result.stdout + result.stderr)
    return copy / "build" / "run" / "spec" / "sp"


def gain_db(network):
    return network.f, db(network.s[:, 1, 0])


def compare(reference, runs, corner):
    ref = load_network(reference / f"{corner}_atten_1.0")
    full = load_network(runs / f"{corner}_atten_1.0")
    step = load_network(runs / f"{corner}_atten_2.0")
    freq, g_ref = gain_db(ref)
    _, g_full = gain_db(full)
    _, g_step = gain_db(step)
    cost = g_ref - g_full
    steps = g_full - g_step
    step_1g = value_at(freq, steps, F_GAIN)
    return {
        "cost_max": worst_in_band(freq, cost, max),
        "cost_0.3": value_at(freq, cost, BAND_LOW),
        "cost_1": value_at(freq, cost, F_GAIN),
        "cost_2.2": value_at(freq, cost, BAND_TOP),
        "band_full": worst_in_band(freq, g_full, min),
        "step_1g": step_1g,
        "step_flat": worst_in_band(freq, np.abs(steps - step_1g), max),
        "s11_step": worst_in_band(freq, db(step.s[:, 0, 0]), max),
        "s22_step": worst_in_band(freq, db(step.s[:, 1, 1]), max),
        "s22_full": worst_in_band(freq, db(full.s[:, 1, 1]), max),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="step_sizing")
    parser.add_argument("name")
    parser.add_argument("--edit", action="append", default=[])
    parser.add_argument("--line", action="append", default=[],
                        help="NAME=TEXT puts TEXT in place of instance NAME's line (empty deletes it)")
    args = parser.parse_args(argv)

    base = ROOT / "build" / "step_sizing"
    reference = base / "reference"
    if not (reference / "build" / "run" / "spec" / "sp" / "tt_atten_1.0").exists():
        copy_tree(reference)
        top = reference / "spice" / "lna.spice"
        text = top.read_text()
        line = "XSTEP OUT RFOUT VSS STEP STEPB lna_step"
        if line not in text:
            raise ValueError("lna.spice has no lna_step instance to replace")
        top.write_text(text.replace(line, FORMER_COUT))
        run_sp(reference, [1])
    copy = base / args.name
    copy_tree(copy)
    schematic_step(copy / "signoff" / "lna.toml")
    block = copy / "spice" / "lna_step.spice"
    block.write_text(replace_lines(edit_instances(block.read_text(), args.edit), args.line))
    runs = run_sp(copy, [1, 2])

    keys = ["cost_max", "cost_0.3", "cost_1", "cost_2.2", "band_full", "step_1g",
            "step_flat", "s11_step", "s22_step", "s22_full"]
    print(f"{args.name}: " + " ".join(args.edit + args.line))
    print(f"{'corner':8s} " + " ".join(f"{key:>9s}" for key in keys))
    for corner in CORNERS:
        row = compare(reference / "build" / "run" / "spec" / "sp", runs, corner)
        print(f"{corner:8s} " + " ".join(f"{row[key]:9.3f}" for key in keys))


if __name__ == "__main__":
    main()
