# -----------------------------------------------------------------------------
# test_mismatch_split.py  Tests of the mismatch split's readers and edits
# -----------------------------------------------------------------------------
import math
import shutil
import tomllib

import pytest

from conftest import ROOT
from sweeps import mismatch_split as split

CASES   = ROOT / "tests" / "cases" / "sweeps" / "mismatch_split"
NOMINAL = "x_ss_bcs_cold_108_code_2.0"


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(CASES / "spec", folder)
    return folder


def params(line):
    return split.parse_instance(line)[3]


# -- Run folders --------------------------------------------------------------

def test_post_log_figures():
    figures = split.read_figures(CASES / "spec" / "sp" / NOMINAL / "post.log")
    assert figures["s21_db"] == 11.8418
    assert figures["s21_band_db"] == 11.102
    assert len(figures) == 7


@pytest.mark.parametrize("text", [
    "s21_db = 11.8\ns21_band_db 11.1\n",
    "s21_db = 11.8\ns21_band_db = eleven\n",
    "s21_db = 11.8\ns21_band_db = nan\n",
    "s21_db = 11.8\n",
    "",
])
def test_post_log_garbled_or_short(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(split.SplitError):
        split.read_figures(path)


def test_nominal_folder_from_values(spec):
    assert split.nominal_run(spec) == (NOMINAL, 11.8418)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("s21,x_ss", "s21_typ,x_ss"),
    lambda text: text + "s21,ss_hot,13.7,dB,schematic\n",
    lambda text: text.replace("11.8418", "n/a"),
    lambda text: text.replace("row,where", "name,where"),
    lambda text: "",
])
def test_nominal_folder_unknown(spec, change):
    path = spec / "values.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(split.SplitError):
        split.nominal_run(spec)


def test_collect_and_summary(spec):
    nominal, samples = split.collect(spec, 3)
    assert nominal["s21_db"] == 11.8418
    gain = split.summary(nominal, samples, "s21_db")
    assert gain["nominal"] == 11.8418
    assert gain["least"] == 11.5
    assert gain["mean"] == pytest.approx(11.8)
    assert gain["sigma"] == pytest.approx(0.3)
    assert gain["spread"] == pytest.approx(0.6)
    band = split.summary(nominal, samples, "s21_band_db")
    assert band["least"] == 10.8
    assert band["sigma"] == pytest.approx(0.3)


def test_collect_counts_samples(spec):
    with pytest.raises(split.SplitError, match="3 sample runs"):
        split.collect(spec, 4)
    with pytest.raises(split.SplitError, match="3 sample runs"):
        split.collect(spec, 2)


def test_collect_keeps_the_seed_order(spec):
    # Samples 10 and 11 sort before 2 by name; each must stay at its seed.
    base = spec / "sp" / f"{NOMINAL}_sample_1"
    for index in range(1, 12):
        folder = spec / "sp" / f"{NOMINAL}_sample_{index}"
        if not folder.exists():
            shutil.copytree(base, folder)
        text = (folder / "post.log").read_text()
        value = split.read_figures(folder / "post.log")["s21_band_db"]
        (folder / "post.log").write_text(text.replace(f"s21_band_db = {value:g}", f"s21_band_db = {10 + index / 100:g}"))
    _, runs = split.collect(spec, 11)
    assert [run["s21_band_db"] for run in runs] == [10 + index / 100 for index in range(1, 12)]


def test_collect_missing_post_log(spec):
    (spec / "sp" / f"{NOMINAL}_sample_2" / "post.log").unlink()
    with pytest.raises(FileNotFoundError):
        split.collect(spec, 3)


def test_collect_rejects_disagreeing_nominal(spec):
    path = spec / "sp" / NOMINAL / "post.log"
    path.write_text(path.read_text().replace("s21_db = 11.8418", "s21_db = 11.9"))
    with pytest.raises(split.SplitError, match="values.csv"):
        split.collect(spec, 3)


def test_equal_check_flags_a_spread():
    same = [{"s21_db": 11.85, "s21_band_db": 11.11}] * 3
    varied = same[:2] + [{"s21_db": 11.86, "s21_band_db": 11.11}]
    assert split.check_equal({("none", "ss_hot"): (same[0], same)}) == []
    failures = split.check_equal({("none", "ss_hot"): (same[0], varied), ("all", "ss_hot"): (same[0], varied)})
    assert len(failures) == 1 and "s21_db" in failures[0]


# -- Netlists -----------------------------------------------------------------

def test_switch_off_mos_only():
    text, count = split.switch_off((CASES / "core.spice").read_text(), split.MOS)
    assert count == 9
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert params(lines["X14"]) == {"ad": "38p", "pd": "215.2u", "as": "38p", "ps": "215.2u", "w": "200u",
                                    "ng": "40", "l": "0.13u", "pre_layout": "0", "mm_ok": "0"}
    assert params(lines["X46"])["mm_ok"] == "1"
    assert "mm_ok" not in params(lines["X74"])


def test_switch_off_replaces_mm_ok():
    text, count = split.switch_off((CASES / "core.spice").read_text(), split.PASSIVES)
    assert count == 2
    assert text.count("mm_ok=0") == 2 and "mm_ok=1" not in text


@pytest.mark.parametrize("line", ["X1 rsil l=1u", "X1 a b rsil l=", "X1 a b rsil =1u"])
def test_unreadable_instance(line):
    with pytest.raises(split.SplitError):
        split.switch_off(line + "\n", split.PASSIVES)


def test_core_devices_by_nets():
    names = split.core_devices((CASES / "core.spice").read_text())
    assert names == {"M1": "X14", "M1C": "X12", "M2": "X0", "M3": "X1",
                     "M4": "X5", "M5": "X24", "M6": "X8", "M7": "X6"}


def test_core_device_missing():
    text = (CASES / "core.spice").read_text().replace("X6 OUT VBN", "X6 OUT VBX")
    with pytest.raises(split.SplitError, match="M7"):
        split.core_devices(text)


def test_probe_turns_to_the_schematic():
    text = split.probe((CASES / "core.spice").read_text(), "X5", {"dvt": "0.00076"}, orient=("Z", "SC"))
    line = next(line for line in text.splitlines() if line.startswith("X5 "))
    name, nodes, model, values = split.parse_instance(line)
    assert nodes == ["Z", "VCAS", "SC", "VSS"]
    assert model == "sg13_lv_nmos_probe"
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == ("38.57p", "39.62p", "225.04u", "232.64u")
    assert values["dvt"] == "0.00076"


def test_probe_keeps_an_agreeing_device():
    text = split.probe((CASES / "core.spice").read_text(), "X8", {"l": "1.32e-07"}, orient=("VDD", "OUT"))
    line = next(line for line in text.splitlines() if line.startswith("X8 "))
    assert line.split()[1:6] == ["VDD", "FG", "OUT", "OUT", "sg13_lv_nmos_probe"]
    assert params(line)["l"] == "1.32e-07" and params(line)["ad"] == "51.68p"


@pytest.mark.parametrize("name, orient", [("X5", ("Z", "Y")), ("X99", None)])
def test_probe_refuses(name, orient):
    with pytest.raises(split.SplitError):
        split.probe((CASES / "core.spice").read_text(), name, {}, orient=orient)


def test_netlist_groups_of_the_project():
    groups = split.netlist_groups(ROOT)
    assert groups["core"] == ["build/extracted/lna_core.merged.spice"]
    assert groups["bias"] == ["build/extracted/lna_bias.merged.spice"]
    assert groups["schematic"] == ["spice/lna_core.spice"]
    assert groups["top"] == ["spice/lna.spice", "spice/lna_lg.spice"]


def test_core_schematic_instances():
    files = split.schematic_files(ROOT, "spice/lna_core.spice")
    path, nodes = split.schematic_instance(ROOT, files, "XM4", "sg13_lv_nmos")
    assert str(path) == "spice/lna_sense.spice"
    assert nodes[:3] == ["Z", "VCAS", "SC"]
    with pytest.raises(split.SplitError):
        split.schematic_instance(ROOT, files, "XM9", "sg13_lv_nmos")


# -- Kit ----------------------------------------------------------------------

def test_kit_sigmas():
    sigmas = split.kit_sigmas(CASES / "mismatch.lib")
    assert sigmas[("sg13_lv_nmos", "delvto")] == 0.0039
    assert sigmas[("sg13_lv_pmos", "factuo")] == 0.0033
    assert sigmas[("sg13_lv_nmos", "dl")] == 2e-9
    assert len(sigmas) == 8


def test_kit_sigmas_incomplete(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text((CASES / "mismatch.lib").read_text().replace("pmos_dl_mm", "pmos_dx_mm"))
    with pytest.raises(split.SplitError, match="dl"):
        split.kit_sigmas(path)


def test_probe_models():
    text = split.probe_models(CASES / "devices.lib", "/kit/sg13g2_moslv_parm.lib")
    assert text.startswith(".subckt sg13_lv_nmos_probe d g s b\n+ dvt=0 fuo=1\n")
    assert text.count("delvto=dvt") == 3 and text.count("factuo=fuo") == 3
    assert "delvto=0" not in text and "factuo=1" not in text
    assert text.count(".include /kit/sg13g2_moslv_parm.lib") == 2
    assert ".ends sg13_lv_pmos_probe" in text


def test_probe_models_changed_kit(tmp_path):
    path = tmp_path / "devices.lib"
    path.write_text((CASES / "devices.lib").read_text().replace("factuo=1", "factuo=1.0"))
    with pytest.raises(split.SplitError):
        split.probe_models(path, "/kit/sg13g2_moslv_parm.lib")


# -- Operating point by sample ------------------------------------------------

def test_nodes_from_run_log():
    nodes = split.read_nodes(CASES / "run.log")
    assert len(nodes) == len(split.NODES)
    assert nodes["op_vrb"] == 83.87052
    assert nodes["op_i3"] == 2.0653
    assert nodes["op_m4"] == 0.2795


@pytest.mark.parametrize("change", [
    lambda text: text.replace("op_m7 = 3.451000e-01\n", ""),
    lambda text: text.replace("op_i3 = 2.065300e+00", "op_i3 = 2.06.5"),
    lambda text: text.replace("op_z = 7.034376e-01", "op_z = nan"),
    lambda text: text + "op_i1 = 3.3\n",
    lambda text: "",
])
def test_nodes_missing_or_garbled(tmp_path, change):
    path = tmp_path / "run.log"
    path.write_text(change((CASES / "run.log").read_text()))
    with pytest.raises(split.SplitError):
        split.read_nodes(path)


def test_node_probes_name_the_core_devices():
    names = split.core_devices((CASES / "core.spice").read_text())
    probes = split.node_probes(names)
    lines = probes.splitlines()
    assert lines[0] == "op"
    assert "let op_i3 = abs(@n.xlna.xcore.x1.nsg13_lv_nmos[ids]) * 1e3" in lines
    assert ("let op_m5 = abs(@n.xlna.xcore.x24.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.x24.nsg13_lv_pmos[vdss])"
            in lines)
    assert sum(line.startswith("print ") for line in lines) == len(split.NODES)
    assert "{" not in probes


def test_probes_go_first_in_the_control_block():
    deck = "title\nR1 a 0 1\n.control\nac dec 10 1 10\n.endc\n.end\n"
    text = split.add_probes(deck, "op\nprint op_z\n")
    assert text == "title\nR1 a 0 1\n.control\nop\nprint op_z\nac dec 10 1 10\n.endc\n.end\n"
    for wrong in ("title\n.end\n", deck.replace(".endc", ".endc\n.control\n.endc")):
        with pytest.raises(split.SplitError):
            split.add_probes(wrong, "op\n")


@pytest.mark.parametrize("values, worst, best", [([10.2, 11.8, 11.0], 0, 1), ([11.8, 11.0, 10.2], 2, 0)])
def test_worst_and_best_in_either_order(values, worst, best):
    rows = [{"s21_band_db": value} for value in values]
    assert split.worst_and_best(rows, "s21_band_db") == (worst, best)
    with pytest.raises(split.SplitError):
        split.worst_and_best([], "s21_band_db")


def test_current_fit_known_slopes():
    # band = 0.03 dB per % of I3 - 0.01 dB per % of I5, nothing from I1 and I6
    rows = []
    for index in range(8):
        currents = {"op_i1": 3.0 * (1 + 0.01 * (index % 3)), "op_i3": 2.0 * (1 + 0.02 * index),
                    "op_i5": 1.0 * (1 + 0.03 * ((index * 5) % 7)), "op_i6": 4.0 * (1 + 0.01 * (index % 2))}
        band = 11.0 + 3.0 * math.log(currents["op_i3"] / 2.0) - 1.0 * math.log(currents["op_i5"])
        rows.append({**currents, "s21_band_db": band})
    slopes, common, fit = split.current_fit(rows, "s21_band_db")
    assert slopes == pytest.approx([0.0, 0.03, -0.01, 0.0], abs=1e-9)
    assert common == pytest.approx(0.02, abs=1e-9)
    assert fit == pytest.approx(1.0)
    with pytest.raises(split.SplitError):
        split.current_fit(rows[:4], "s21_band_db")


def test_relative_sigma():
    rows = [{"op_i3": 2.0 * math.exp(0.05 * sign), "op_vrb": 90.0 * math.exp(0.03 * sign)} for sign in (-1, 1)]
    assert split.relative_sigma(rows, "op_i3") == pytest.approx(100 * 0.1 / math.sqrt(2))
    assert split.relative_sigma(rows, "op_i3", "op_vrb") == pytest.approx(100 * 0.04 / math.sqrt(2))


# -- Bias schematic -----------------------------------------------------------

def test_bias_schematic_drops_its_cell():
    original = tomllib.loads((ROOT / split.CELLS).read_text())
    config = tomllib.loads(split.drop_cell((ROOT / split.CELLS).read_text(), split.BIAS_CELL))
    kept = [cell["name"] for cell in original["cell"] if cell["name"] != split.BIAS_CELL]
    assert "lna_core" in kept and len(kept) == len(original["cell"]) - 1
    assert [cell["name"] for cell in config["cell"]] == kept
    assert config["library"]["cells"] == original["library"]["cells"]
    assert len(config["bench"]) == len(original["bench"])


def test_bias_cell_missing_or_twice():
    text = (ROOT / split.CELLS).read_text()
    with pytest.raises(split.SplitError):
        split.drop_cell(text.replace('name       = "lna_bias"', 'name       = "lna_bias2"'), split.BIAS_CELL)
    block = text[text.index("[[cell]]"):text.index("[spice]")]
    with pytest.raises(split.SplitError):
        split.drop_cell(text + "\n" + block, split.BIAS_CELL)


def test_netlist_groups_with_the_bias_schematic():
    groups = split.netlist_groups(ROOT, "schematic")
    assert groups["core"] == ["build/extracted/lna_core.merged.spice"]
    assert groups["bias"] == ["spice/lna_bias.spice"]
    with pytest.raises(split.SplitError):
        split.netlist_groups(ROOT, "extracted")
