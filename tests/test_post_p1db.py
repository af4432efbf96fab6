# -----------------------------------------------------------------------------
# test_post_p1db.py  Known-answer tests of the 1 dB compression point
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

F0        = 1e9
STEP      = 10e-9           # s per power step
SETTLE    = 2e-9            # s
STEP_DB   = 0.5
START_DBM = -30.0
RATIO_1DB = 10 ** (-1 / 20)


def emf_peak(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def power_dbm(peak):
    return 10 * math.log10(peak ** 2 / (8 * 50) / 1e-3)


def write_sweep(folder, response, steps, delay=0.0):
    """Stepped 1 GHz EMF and the response of a memoryless stage behind a matched source."""
    time = np.arange(0, steps * STEP * F0 * 100 + 1) / (100 * F0)
    peaks = np.array([emf_peak(START_DBM + k * STEP_DB) for k in range(steps)])

    def emf_at(t):
        index = np.clip(np.floor(t / STEP * (1 + 1e-12)).astype(int), 0, steps - 1)
        return peaks[index] * np.sin(2 * np.pi * F0 * t)

    out = response(emf_at(np.maximum(time - delay, 0)) / 2)
    table = np.column_stack([time, emf_at(time), out])
    np.savetxt(folder / "p1db.txt", table, fmt="% .8e",
               header=" time            v(emf)          v(out)", comments="")


def fundamental_gain(response, peak):
    # Gain at the fundamental from one finely sampled cycle, apart from the code under test.
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    first = 2 * np.mean(response(peak / 2 * np.sin(phase)) * np.sin(phase))
    return 2 * first / peak


def solve_1db(response):
    target = RATIO_1DB * fundamental_gain(response, emf_peak(START_DBM))
    low, high = emf_peak(START_DBM), emf_peak(START_DBM + 40)
    low = max(low, _last_above(response, target, low, high))
    for _ in range(100):
        middle = math.sqrt(low * high)
        if fundamental_gain(response, middle) > target:
            low = middle
        else:
            high = middle
    return power_dbm(low)


def _last_above(response, target, low, high):
    # Start the bisection past any gain expansion: the last point still above target.
    grid = np.geomspace(low, high, 400)
    gains = np.array([fundamental_gain(response, peak) for peak in grid])
    below = np.flatnonzero(gains <= target)
    return grid[below[0] - 1]


def run_p1db(run_post, folder):
    return run_post("p1db", folder, "--f0", F0, "--step", STEP, "--settle", SETTLE)


# -- Known answers ------------------------------------------------------------

def test_cubic_stage(tmp_path, run_post):
    # v_out = g v - c v^3 with v = A/2 has a fundamental gain g - (3/16) c A^2.
    gain, cubic = 10.0, 145.0
    write_sweep(tmp_path, lambda v: gain * v - cubic * v ** 3, 51, delay=0.3e-9)

    status, figures, _ = run_p1db(run_post, tmp_path)
    assert status == 0
    peak0 = emf_peak(START_DBM)
    g0 = gain - 3 / 16 * cubic * peak0 ** 2
    peak_1db = math.sqrt((gain - RATIO_1DB * g0) / (3 / 16 * cubic))
    assert figures["g0_db"] == pytest.approx(20 * math.log10(g0), abs=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(power_dbm(peak_1db), abs=0.05)
    assert figures["ip1db_dbm"] == pytest.approx(solve_1db(lambda v: gain * v - cubic * v ** 3), abs=0.05)


def test_soft_limiter(tmp_path, run_post):
    gain, limit = 8.0, 0.2
    response = lambda v: gain * limit * np.tanh(v / limit)
    write_sweep(tmp_path, response, 51)

    status, figures, _ = run_p1db(run_post, tmp_path)
    assert status == 0
    assert figures["g0_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(solve_1db(response), abs=0.05)


def test_gain_expansion_before_compression(tmp_path, run_post):
    gain, third, fifth = 10.0, 1000.0, 100000.0
    response = lambda v: gain * v + third * v ** 3 - fifth * v ** 5
    write_sweep(tmp_path, response, 51)

    status, figures, _ = run_p1db(run_post, tmp_path)
    assert status == 0
    peak_gain = max(fundamental_gain(response, emf_peak(START_DBM + k * STEP_DB)) for k in range(51))
    assert 20 * math.log10(peak_gain) > figures["g0_db"] + 0.5
    assert figures["ip1db_dbm"] == pytest.approx(solve_1db(response), abs=0.05)


def test_half_emf_convention_misses_by_far():
    # Taking the port voltage for the EMF would shift every power by 6 dB.
    assert abs(power_dbm(emf_peak(-10.0) / 2) - (-10.0)) > 100 * 0.05


# -- Failures -----------------------------------------------------------------

def test_no_compression(tmp_path, run_post):
    write_sweep(tmp_path, lambda v: 10 * v, 20)
    status, _, reason = run_p1db(run_post, tmp_path)
    assert status == 1 and "never falls" in reason


def test_missing_file(tmp_path, run_post):
    status, _, reason = run_p1db(run_post, tmp_path)
    assert status == 1 and "p1db.txt" in reason


def test_single_step(tmp_path, run_post):
    write_sweep(tmp_path, lambda v: 10 * v, 1)
    assert run_p1db(run_post, tmp_path)[0] == 1


def test_settle_longer_than_step(tmp_path, run_post):
    write_sweep(tmp_path, lambda v: 10 * v, 4)
    assert run_post("p1db", tmp_path, "--f0", F0, "--step", STEP, "--settle", STEP)[0] == 1


def test_garbled_row(tmp_path, run_post):
    write_sweep(tmp_path, lambda v: 10 * v - 100 * v ** 3, 51)
    path = tmp_path / "p1db.txt"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_p1db(run_post, tmp_path)[0] == 1


def test_command_line(tmp_path, run_cli):
    write_sweep(tmp_path, lambda v: 10 * v - 145 * v ** 3, 51)
    status, figures, _ = run_cli("p1db", tmp_path, "--f0", F0, "--step", STEP, "--settle", SETTLE)
    assert status == 0 and list(figures) == ["ip1db_dbm", "g0_db"]
