# -----------------------------------------------------------------------------
# test_mismatch_split.py  Tests of the mismatch split's readers and edits
# -----------------------------------------------------------------------------
import shutil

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
