# -----------------------------------------------------------------------------
# test_post_step.py  Known-answer tests of the gain step's figures
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from test_post_sparams import GRID, Z0, constant, series_resistor, tee_attenuator, write_ports

TOL = 0.01                  # dB


def write_state(folder, state, s11, s21, s12, s22, freq=GRID):
    """One state's port files, under the names that the step bench writes."""
    write_ports(folder, freq, s11, s21, s12, s22)
    for port in (1, 2):
        (folder / f"sp_port{port}.txt").rename(folder / f"{state}_port{port}.txt")


def pi_attenuator(loss_db):
    """S11 and S21 of a matched resistive pi of loss_db in 50 ohm."""
    k = 10 ** (loss_db / 20)
    shunt = Z0 * (k + 1) / (k - 1)
    series = Z0 * (k * k - 1) / (2 * k)
    a = 1 + series / shunt
    b = series
    c = 2 / shunt + series / shunt ** 2
    denominator = a + b / Z0 + c * Z0 + a
    return (b / Z0 - c * Z0) / denominator, 2 / denominator


def test_pi_attenuator_is_matched():
    s11, s21 = pi_attenuator(12)
    assert abs(s11) < 1e-12
    assert 20 * math.log10(abs(s21)) == pytest.approx(-12, abs=1e-9)


# -- Known answers ------------------------------------------------------------

def test_step_of_a_pi_behind_a_through(tmp_path, run_post):
    through = series_resistor(1e-9)
    s11, s21 = pi_attenuator(12)
    write_state(tmp_path, "full", constant(through[0]), constant(through[1]), constant(through[1]), constant(through[0]))
    write_state(tmp_path, "step", constant(s11), constant(s21), constant(s21), constant(s11))

    status, figures, _ = run_post("step", tmp_path)
    assert status == 0
    assert figures["step_db"] == pytest.approx(12, abs=TOL)
    assert figures["s21_full_db"] == pytest.approx(0, abs=TOL)
    assert figures["s21_step_db"] == pytest.approx(-12, abs=TOL)
    assert figures["step_flat_db"] < 1e-6
    assert figures["s11_db"] < -150 and figures["s22_db"] < -150
    assert figures["delta_max"] == pytest.approx(10 ** (-24 / 20), rel=1e-4)


def test_step_sign_follows_the_states(tmp_path, run_post):
    # The states swapped give a negative step, so a swapped pin shows.
    six, twelve = tee_attenuator(), pi_attenuator(12)
    write_state(tmp_path, "full", *(constant(v) for v in (twelve[0], twelve[1], twelve[1], twelve[0])))
    write_state(tmp_path, "step", *(constant(v) for v in (six[0], six[1], six[1], six[0])))
    status, figures, _ = run_post("step", tmp_path)
    assert status == 0
    assert figures["step_db"] == pytest.approx(-12 - 20 * math.log10(0.5), abs=TOL)


def test_step_flat_is_the_farthest_deviation_either_side(tmp_path, run_post):
    # The step rises by 0.4 dB at 0.3 GHz and falls by 0.7 dB at 2.2 GHz, then the reverse.
    for low, high, farthest in ((0.4, -0.7, 0.7), (-0.7, 0.4, 0.7)):
        offset = np.interp(GRID, [1e7, 0.3e9, 1e9, 2.2e9, 1e10], [low, low, 0, high, high])
        s21 = 10 ** (-(12 + offset) / 20) * np.ones(len(GRID), dtype=complex)
        through = constant(1.0)
        write_state(tmp_path, "full", constant(0), through, through, constant(0))
        write_state(tmp_path, "step", constant(0.1), s21, s21, constant(0.2))
        status, figures, _ = run_post("step", tmp_path)
        assert status == 0
        assert figures["step_flat_db"] == pytest.approx(farthest, abs=TOL)
        assert figures["s11_db"] == pytest.approx(-20, abs=TOL)
        assert figures["s22_db"] == pytest.approx(20 * math.log10(0.2), abs=TOL)


def test_step_match_reads_the_step_state(tmp_path, run_post):
    write_state(tmp_path, "full", constant(0.3), constant(1.0), constant(0.01), constant(0.5))
    write_state(tmp_path, "step", constant(0.05), constant(0.25), constant(0.01), constant(0.1))
    status, figures, _ = run_post("step", tmp_path)
    assert status == 0
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.05), abs=TOL)
    assert figures["s22_db"] == pytest.approx(-20, abs=TOL)


# -- Bad input ----------------------------------------------------------------

def test_missing_state_fails(tmp_path, run_post):
    write_state(tmp_path, "full", constant(0), constant(1.0), constant(1.0), constant(0))
    status, _, error = run_post("step", tmp_path)
    assert status == 1 and "step_port1.txt" in error


def test_states_on_different_grids_fail(tmp_path, run_post):
    write_state(tmp_path, "full", constant(0), constant(1.0), constant(1.0), constant(0))
    other = np.linspace(1e7, 1e10, 999)
    write_state(tmp_path, "step", *(constant(v, other) for v in (0, 0.25, 0.25, 0)), freq=other)
    status, _, error = run_post("step", tmp_path)
    assert status == 1 and "different frequencies" in error


def test_garbled_state_fails(tmp_path, run_post):
    write_state(tmp_path, "full", constant(0), constant(1.0), constant(1.0), constant(0))
    write_state(tmp_path, "step", constant(0), constant(0.25), constant(0.25), constant(0))
    path = tmp_path / "step_port2.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, _, error = run_post("step", tmp_path)
    assert status == 1 and "not a row of numbers" in error
