# -----------------------------------------------------------------------------
# test_post_sparams.py  Known-answer tests of the S-parameter figures
# -----------------------------------------------------------------------------
import math
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import ROOT
from post.common import read_columns

Z0   = 50.0
GRID = np.linspace(1e7, 1e10, 1000)
LOG  = np.logspace(np.log10(1.1e7), 10, 300)
TOL  = 0.01                 # dB


# -- Port files ---------------------------------------------------------------

def write_ports(folder, freq, s11, s21, s12, s22, emf=2.0):
    """Port voltages of both runs for an S-matrix, as the sp deck writes them."""
    half = emf / 2
    runs = {
        "sp_port1.txt": (half * (1 + s11), half * s21),
        "sp_port2.txt": (half * s12, half * (1 + s22)),
    }
    for name, (v1, v2) in runs.items():
        rows = [" frequency       v(p1)           v(p1)           v(p2)           v(p2)"]
        for f, a, b in zip(freq, v1, v2):
            rows.append(f" {f:.8e} {a.real: .8e} {a.imag: .8e} {b.real: .8e} {b.imag: .8e}")
        (folder / name).write_text("\n".join(rows) + "\n")


def constant(value, freq=GRID):
    return np.full(len(freq), value, dtype=complex)


def tee_attenuator():
    # Tee for 6 dB in 50 ohm: series arms Z0/3, shunt arm 4 Z0/3.
    series, shunt = Z0 / 3, 4 * Z0 / 3
    a = 1 + series / shunt
    b = 2 * series + series ** 2 / shunt
    c = 1 / shunt
    d = a
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s21 = 2 / denominator
    return s11, s21


def series_resistor(resistance):
    return resistance / (resistance + 2 * Z0), 2 * Z0 / (resistance + 2 * Z0)


def l_pad(series, shunt):
    """S11, S21, S22 of a series resistor at port 1 and a shunt resistor at port 2."""
    a, b, c, d = 1 + series / shunt, series, 1 / shunt, 1.0
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return s11, 2 / denominator, s22


# -- Known answers ------------------------------------------------------------

def test_tee_attenuator(tmp_path, run_post):
    s11, s21 = tee_attenuator()
    assert abs(s11) < 1e-12 and s21 == pytest.approx(0.5)
    write_ports(tmp_path, GRID, constant(s11), constant(s21), constant(s21), constant(s11))

    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0
    assert figures["s21_db"] == pytest.approx(20 * math.log10(0.5), abs=TOL)
    assert figures["k_min"] == pytest.approx((1 + 0.0625) / (2 * 0.25), abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-5)
    assert figures["s11_db"] < -150
    assert figures["s22_db"] < -150
    assert figures["s21_band_db"] == pytest.approx(20 * math.log10(0.5), abs=TOL)
    assert figures["bw_ghz"] == pytest.approx(10.0)


def test_series_resistor(tmp_path, run_post):
    s11, s21 = series_resistor(50.0)
    write_ports(tmp_path, GRID, constant(s11), constant(s21), constant(s21), constant(s11))

    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=TOL)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(1 / 3), abs=TOL)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(2 / 3), abs=TOL)
    assert figures["s21_band_db"] == pytest.approx(20 * math.log10(2 / 3), abs=TOL)
    assert figures["delta_max"] == pytest.approx(1 / 3, abs=1e-5)
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_l_pad_output_match(tmp_path, run_post, reverse):
    # 100 ohm in series, then 50 ohm to ground: S11 = 3/7, S21 = 2/7, S22 = -1/7.
    s11, s21, s22 = l_pad(100.0, 50.0)
    assert (s11, s21, s22) == pytest.approx((3 / 7, 2 / 7, -1 / 7))
    if reverse:
        s11, s22 = s22, s11
    write_ports(tmp_path, GRID, constant(s11), constant(s21), constant(s21), constant(s22))

    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(s11)), abs=TOL)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(abs(s22)), abs=TOL)
    assert figures["s21_band_db"] == pytest.approx(20 * math.log10(2 / 7), abs=TOL)


def test_wrong_conventions_miss_by_far_more_than_tolerance(tmp_path, run_post):
    s11, s21 = series_resistor(50.0)
    write_ports(tmp_path, GRID, constant(s11), constant(s21), constant(s21), constant(s11))
    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0

    run1 = read_columns(tmp_path / "sp_port1.txt", ["frequency"], ["v(p1)", "v(p2)"])
    v1, v2 = run1["v(p1)"][0], run1["v(p2)"][0]
    wrong = {
        "S11 taken as V1":        ("s11_db", 20 * math.log10(abs(v1))),
        "S11 taken as V1 + 1":    ("s11_db", 20 * math.log10(abs(v1 + 1))),
        "EMF taken as 1, S21":    ("s21_db", 20 * math.log10(abs(2 * v2))),
        "EMF taken as 1, S11":    ("s11_db", 20 * math.log10(abs(2 * v1 - 1))),
    }
    for mistake, (name, value) in wrong.items():
        assert abs(value - figures[name]) > 100 * TOL, mistake

    write_ports(tmp_path, GRID, constant(s11), constant(s21), constant(s21), constant(s11), emf=1.0)
    _, half_emf, _ = run_post("sparams", tmp_path)
    assert abs(half_emf["s21_db"] - figures["s21_db"]) > 100 * TOL

    write_ports(tmp_path, GRID, constant(s11), constant(s21), constant(s21), constant(-s11))
    _, one_flipped, _ = run_post("sparams", tmp_path)
    assert abs(one_flipped["delta_max"] - figures["delta_max"]) > 0.1
    assert abs(one_flipped["k_min"] - figures["k_min"]) > 0.1


def test_one_pole_amplifier_on_log_grid(tmp_path, run_post):
    # 1 GHz falls between the points of this grid.
    freq = np.logspace(np.log10(1.1e7), 10, 300)
    gain, pole = 10.0, 2e9
    s21 = gain / (1 + 1j * freq / pole)
    write_ports(tmp_path, freq, constant(0.2, freq), s21, constant(0.01, freq), constant(0.1, freq))

    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0
    at_1ghz = gain / math.sqrt(1 + (1e9 / pole) ** 2)
    corner = pole * math.sqrt(10 ** 0.3 * (1 + (1e9 / pole) ** 2) - 1)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(at_1ghz), abs=TOL)
    assert figures["bw_ghz"] == pytest.approx(corner / 1e9, rel=2e-3)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=TOL)


@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_band_edge_falling_and_rising(tmp_path, run_post, slope):
    # Gain linear in dB at slope dB/GHz leaves the 3 dB band at exactly 2.5 GHz.
    gain_db = 10 + slope * (GRID / 1e9 - 1)
    write_ports(tmp_path, GRID, constant(0.1), 10 ** (gain_db / 20), constant(0.01), constant(0.1))

    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0
    assert figures["s21_db"] == pytest.approx(10.0, abs=TOL)
    assert figures["bw_ghz"] == pytest.approx(2.5, abs=1e-4)


@pytest.mark.parametrize("match_db, worst", [
    (lambda ghz: -30 + 2 * ghz, -30 + 2 * 2.2),
    (lambda ghz: -5 - 5 * ghz, -5 - 5 * 0.3),
])
def test_worst_match_at_either_band_edge(tmp_path, run_post, match_db, worst):
    # Both slopes are worse still outside the band, which must be ignored.
    s11 = 10 ** (match_db(GRID / 1e9) / 20)
    write_ports(tmp_path, GRID, s11, constant(3.0), constant(0.01), constant(0.1))

    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0
    assert figures["s11_db"] == pytest.approx(worst, abs=TOL)


@pytest.mark.parametrize("gain_db, worst", [
    (lambda ghz: 20 - 10 * ghz, 20 - 10 * 2.2),
    (lambda ghz: -4 + 10 * ghz, -4 + 10 * 0.3),
])
def test_least_gain_at_either_band_edge(tmp_path, run_post, gain_db, worst):
    # Neither edge is a point of the log grid, and the next point inside lies
    # 0.06 dB (0.3 GHz) or 0.27 dB (2.2 GHz) away, so the edges must be interpolated.
    assert not np.isclose(LOG, 0.3e9, rtol=1e-3).any()
    assert not np.isclose(LOG, 2.2e9, rtol=1e-3).any()
    s21 = 10 ** (gain_db(LOG / 1e9) / 20)
    write_ports(tmp_path, LOG, constant(0.1, LOG), s21, constant(0.01, LOG), constant(0.1, LOG))

    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0
    assert figures["s21_band_db"] == pytest.approx(worst, abs=TOL)


def test_least_gain_inside_band(tmp_path, run_post):
    # A notch of 3 dB at 1.4 GHz, on a grid point, below flat 12 dB.
    gain_db = 12 - 3 * np.exp(-((GRID - 1.4e9) / 0.1e9) ** 2)
    write_ports(tmp_path, GRID, constant(0.1), 10 ** (gain_db / 20), constant(0.01), constant(0.1))

    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0
    assert figures["s21_band_db"] == pytest.approx(9.0, abs=TOL)
    assert figures["s21_db"] == pytest.approx(12 - 3 * math.exp(-16), abs=TOL)


@pytest.mark.parametrize("match_db, worst", [
    (lambda ghz: -30 + 10 * ghz, -30 + 10 * 2.2),
    (lambda ghz: -4 - 10 * ghz, -4 - 10 * 0.3),
])
def test_worst_output_match_at_either_band_edge(tmp_path, run_post, match_db, worst):
    s22 = 10 ** (match_db(LOG / 1e9) / 20)
    write_ports(tmp_path, LOG, constant(0.05, LOG), constant(3.0, LOG), constant(0.01, LOG), s22)

    status, figures, _ = run_post("sparams", tmp_path)
    assert status == 0
    assert figures["s22_db"] == pytest.approx(worst, abs=TOL)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.05), abs=TOL)


def test_touchstone_written(tmp_path, run_post):
    s11, s21 = series_resistor(25.0)
    write_ports(tmp_path, GRID, constant(s11), constant(s21), constant(s21), constant(s11))

    status, _, _ = run_post("sparams", tmp_path)
    assert status == 0
    network = skrf.Network(str(tmp_path / "lna.s2p"))
    assert np.allclose(network.f, GRID)
    assert np.allclose(network.s[:, 1, 0], s21, atol=1e-7)
    assert np.allclose(network.s[:, 0, 0], s11, atol=1e-7)


# -- Failures -----------------------------------------------------------------

@pytest.fixture
def good_ports(tmp_path):
    s11, s21 = series_resistor(50.0)
    write_ports(tmp_path, GRID, constant(s11), constant(s21), constant(s21), constant(s11))
    return tmp_path


def test_missing_file(good_ports, run_post):
    (good_ports / "sp_port2.txt").unlink()
    status, _, reason = run_post("sparams", good_ports)
    assert status == 1 and "sp_port2.txt" in reason


def test_mismatched_frequencies(good_ports, run_post):
    s11, s21 = series_resistor(50.0)
    write_ports(good_ports, GRID, constant(s11), constant(s21), constant(s21), constant(s11))
    text = (good_ports / "sp_port2.txt").read_text().replace(" 1.00000000e+07", " 1.10000000e+07")
    (good_ports / "sp_port2.txt").write_text(text)
    status, _, reason = run_post("sparams", good_ports)
    assert status == 1 and "frequencies" in reason


@pytest.mark.parametrize("bad", ["1.2.3", "nan", "", "1.0 2.0"])
def test_garbled_line(good_ports, run_post, bad):
    lines = (good_ports / "sp_port1.txt").read_text().splitlines()
    fields = lines[500].split()
    fields[3] = bad
    lines[500] = " ".join(fields)
    (good_ports / "sp_port1.txt").write_text("\n".join(lines) + "\n")
    status, _, _ = run_post("sparams", good_ports)
    assert status == 1


def test_missing_vector(good_ports, run_post):
    path = good_ports / "sp_port1.txt"
    path.write_text(path.read_text().replace("v(p2)", "v(p3)", 2))
    status, _, reason = run_post("sparams", good_ports)
    assert status == 1 and "v(p2)" in reason


@pytest.mark.parametrize("low, high", [(0.5e9, 10e9), (10e6, 2e9), (1.5e9, 10e9)])
def test_band_not_covered(tmp_path, run_post, low, high):
    freq = np.linspace(low, high, 200)
    s11, s21 = series_resistor(50.0)
    write_ports(tmp_path, freq, constant(s11, freq), constant(s21, freq),
                constant(s21, freq), constant(s11, freq))
    status, _, reason = run_post("sparams", tmp_path)
    assert status == 1 and "GHz" in reason


def test_unilateral_network_fails_on_k(tmp_path, run_post):
    write_ports(tmp_path, GRID, constant(0.1), constant(3.0), constant(0.0), constant(0.1))
    status, _, reason = run_post("sparams", tmp_path)
    assert status == 1 and "S12" in reason


def test_command_line(good_ports, run_cli):
    status, figures, _ = run_cli("sparams", good_ports)
    assert status == 0
    assert list(figures) == ["s21_db", "s11_db", "k_min", "delta_max", "bw_ghz",
                             "s21_band_db", "s22_db"]
    (good_ports / "sp_port1.txt").unlink()
    status, figures, reason = run_cli("sparams", good_ports)
    assert status == 1 and figures == {} and len(reason.strip().splitlines()) == 1


@pytest.mark.parametrize("damage", ["missing port file", "text row"])
def test_command_line_failure_prints_no_figures(good_ports, damage):
    if damage == "missing port file":
        (good_ports / "sp_port2.txt").unlink()
    else:
        path = good_ports / "sp_port2.txt"
        lines = path.read_text().splitlines()
        lines[300] = " 3.0e+09 ringing ringing 0.0 0.0"
        path.write_text("\n".join(lines) + "\n")

    result = subprocess.run([sys.executable, "-m", "post.sparams", str(good_ports)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sp_port2.txt" in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not (good_ports / "lna.s2p").exists()
