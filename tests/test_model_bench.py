# -----------------------------------------------------------------------------
# test_model_bench.py  Block parameters and groups of the model bench
# -----------------------------------------------------------------------------
import math
import shutil

import numpy as np
import pytest

from conftest import ROOT
from model import bench, lna_model
from test_model import ideal

CASES = ROOT / "tests" / "cases" / "model"


@pytest.fixture
def rundir(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "listing.txt", folder / "listing.txt")
    return folder


def write_noise(path, entries, frequency=1e9):
    lines = [f"frequency = {frequency:e}"] + [f"{name} = {value:e}" for name, value in entries.items()]
    path.write_text("\n".join(lines) + "\n")


# -- Connectivity -------------------------------------------------------------

def test_chains_and_groups(rundir):
    groups = bench.device_groups(rundir)
    assert groups["m1"] == ["n.xcore.x15.nsg13_lv_nmos"]
    assert groups["m3"] == ["n.xcore.x1.nsg13_lv_nmos"]
    assert groups["m5"] == ["n.xcore.x9.nsg13_lv_pmos"]
    assert groups["rf"] == ["n.xcore.x20.nr1", "n.xcore.x21.nr1", "n.xcore.x22.nr1"]
    assert groups["rc"] == ["n.xcore.x30.nr1", "n.xcore.x31.nr1"]
    assert groups["rl"] == ["n.xcore.x40.nr1", "n.xcore.x41.nr1"]


def test_chain_in_either_direction(rundir):
    resistors = bench.read_rsil(rundir / "listing.txt")
    assert bench.chain(resistors, "y", "g") == ["n.xcore.x22.nr1", "n.xcore.x21.nr1", "n.xcore.x20.nr1"]


def test_branching_chain_fails(rundir):
    listing = rundir / "listing.txt"
    listing.write_text(listing.read_text()
                       + "    18 : n.xcore.x70.nr1 xcore.net_a 0 vdd xcore.x70.dt xcore.x70:rmod_rsil l= 1e-05 w= 2e-06\n")
    with pytest.raises(ValueError, match="no single"):
        bench.device_groups(rundir)


def test_missing_chain_fails(rundir):
    listing = rundir / "listing.txt"
    listing.write_text(listing.read_text().replace("xcore.net_c 0 z", "xcore.net_c 0 xcore.net_x"))
    with pytest.raises(ValueError):
        bench.device_groups(rundir)


# -- Y matrix and parameters --------------------------------------------------

def test_parameters_from_matrix():
    params = ideal(gm1_s=[0.033, -0.002], y_g_s=[5e-4, 7e-3], y_y_s=[1.5e-3, 3.5e-3],
                   gm3_s=[0.041, -0.004], y_z_s=[4e-3, 3.5e-3], y_fb_s=[1e-8, 3.6e-4],
                   rc_ohm=157.0, cc_f=10e-12, rf_ohm=520.0, af=[0.58, 0.04],
                   lg_h=2.6e-9, loss_r_ohm=2.0, cin_f=37e-12)
    frequency = lna_model.F_MODEL
    omega = 2 * math.pi * frequency
    core = lna_model.nodal_matrix(params, frequency)
    core[0, 0] -= 1 / lna_model.source_impedance(params, frequency)

    found = bench.from_matrix(core, params["af"], 1 / (1j * omega * 37e-12), 2.0 + 1j * omega * 2.6e-9,
                              params["temp_c"])
    for key in ["rf_ohm", "rc_ohm", "cc_f", "lg_h", "loss_r_ohm", "cin_f"]:
        assert found[key] == pytest.approx(params[key], rel=1e-9), key
    for key in ["gm1_s", "y_g_s", "y_y_s", "gm3_s", "y_z_s", "y_fb_s", "af"]:
        assert complex(found[key]) == pytest.approx(params[key], rel=1e-9), key


def test_admittance_signs(rundir):
    # a source current of -2 mA means 2 mA flows into the core
    for node, values in {"g": (-2e-3, 1e-3, -4e-2), "y": (1.9e-3, -9.8e-3, 6.3e-3),
                         "z": (0.0, 6.3e-3, -1.05e-2)}.items():
        text = "\n".join(f"i(vt{held}) = {value:e},0.000000e+00" for held, value in zip("gyz", values))
        (rundir / f"drive_{node}.txt").write_text(text + "\nv(p2) = 1.0,0.0\n")
    matrix, _runs = bench.admittances(rundir)
    assert matrix[0, 0] == pytest.approx(2e-3)
    assert matrix[2, 0] == pytest.approx(4e-2)
    assert matrix[0, 1] == pytest.approx(-1.9e-3)
    assert matrix[1, 2] == pytest.approx(-6.3e-3)


def test_probe_groups(rundir):
    path = rundir / "noise_y.txt"
    write_noise(path, {"onoise_spectrum": 2e-11, "onoise_a": 1e-11, "onoise_b": 1e-11})
    densities, rest = bench.probe_groups(path, {"a": ["a"], "b": ["b"]}, 1.0)
    # 1 ohm probe beside 1 S: the current density is the voltage's times 4
    assert densities["a"] == pytest.approx(4e-22, rel=1e-9)
    assert rest == pytest.approx(4 * (4e-22 - 2e-22), rel=1e-9)


def test_probe_groups_above_total_fail(rundir):
    path = rundir / "noise_y.txt"
    write_noise(path, {"onoise_spectrum": 1e-11, "onoise_a": 2e-11})
    with pytest.raises(ValueError, match="exceed"):
        bench.probe_groups(path, {"a": ["a"]}, 0.0)


def test_probe_group_missing_device_fails(rundir):
    path = rundir / "noise_y.txt"
    write_noise(path, {"onoise_spectrum": 1e-11})
    with pytest.raises(ValueError, match="no entry"):
        bench.probe_groups(path, {"a": ["a"]}, 0.0)


# -- Figures ------------------------------------------------------------------

def test_noise_figure_db():
    total = math.sqrt(2)
    assert bench.noise_figure_db(total, 1.0, lna_model.T_REF - lna_model.KELVIN) == pytest.approx(
        10 * math.log10(2), abs=1e-9)
    # a hot source reads more noise than at 290 K, which is taken out
    hot = bench.noise_figure_db(total, 1.0, 85.0)
    assert hot == pytest.approx(10 * math.log10(1 + (358.15 / 290.0)), abs=1e-9)


def test_source_above_total_fails():
    with pytest.raises(ValueError):
        bench.noise_figure_db(1.0, 2.0, 27.0)


def test_read_printed(tmp_path):
    path = tmp_path / "drive_g.txt"
    path.write_text("i(vtg) = -2.5e-03,-7.4e-03\n\nv(p2) = 5.8e-01\n")
    assert bench.read_printed(path) == {"i(vtg)": complex(-2.5e-3, -7.4e-3), "v(p2)": 0.58}


@pytest.mark.parametrize("text", ["i(vtg) = nan,0\n", "i(vtg) -2.5e-03\n", "i(vtg) = 1,2,3\n",
                                  "i(vtg) = 1\ni(vtg) = 2\n"])
def test_garbled_printed_fails(tmp_path, text):
    path = tmp_path / "drive_g.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench.read_printed(path)


def test_bench_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def set_environment(monkeypatch, folder, **extra):
    """The variables that signoff sets for a command bench, and some more."""
    variables = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": folder / "header.spice",
                 "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_TEMP": "27"}
    for name, value in {**variables, **extra}.items():
        monkeypatch.setenv(name, str(value))


def test_bench_with_a_wrong_trim_code_fails(tmp_path, monkeypatch, capsys):
    set_environment(monkeypatch, tmp_path, SIGNOFF_CODE="4")
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "trim code" in capsys.readouterr().err
    assert not (tmp_path / "blocks.sp").exists()


@pytest.mark.parametrize("pins", ["1", "0", "3"])
def test_bench_with_the_lna_off_fails(tmp_path, monkeypatch, capsys, pins):
    set_environment(monkeypatch, tmp_path, SIGNOFF_PINS=pins)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "pins code 2" in capsys.readouterr().err
    assert not (tmp_path / "blocks.sp").exists()


def test_decks_drive_the_lna_on(tmp_path):
    bench.write_decks(tmp_path, tmp_path, "header.spice", "cells.spice", 1)
    for deck in ("blocks.sp", "lna.sp"):
        text = (tmp_path / deck).read_text()
        assert ".param pins=2 en={floor(pins/2)} enb={pins-2*floor(pins/2)}" in text
        assert "VEN en 0 {vdd*en}" in text and "VENB enb 0 {vdd*enb}" in text
