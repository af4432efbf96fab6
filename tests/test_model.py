# -----------------------------------------------------------------------------
# test_model.py  Known-answer tests of the LNA model
# -----------------------------------------------------------------------------
import copy
import json
import math

import pytest

from conftest import ROOT
from model import lna_model

CASES = ROOT / "tests" / "cases" / "model"
KT0   = 4 * lna_model.BOLTZMANN * lna_model.T_REF


def ideal(**changes):
    """Ideal passives, a matched input and no noise but M1's."""
    data = {
        "temp_c": lna_model.T_REF - lna_model.KELVIN,
        "rs_ohm": 50.0, "lg_h": 1e-18, "loss_r_ohm": 0.0, "cin_f": 1.0,
        "rf_ohm": 400.0, "rc_ohm": 100.0, "cc_f": 1.0,
        "gm1_s": [0.02, 0.0], "y_g_s": [0.0, 0.0], "y_y_s": [0.0, 0.0],
        "gm3_s": [(1 + 400.0 / 50.0) / 100.0, 0.0], "y_z_s": [1 / 200.0, 0.0],
        "y_fb_s": [0.0, 0.0], "af": [0.5, 0.0],
        "noise": {group: 0.0 for group in lna_model.NOISE_NODES},
    }
    data["noise"]["m1"] = 1e-21
    data.update(changes)
    return lna_model.check(data)


def sensing_only(gm3):
    """Rc far above the rest, so only M3 reaches Z: S21 = -2 Af gm3 RZ / (1 + gm1 Rs)."""
    params = ideal(rc_ohm=1e12, gm3_s=[gm3, 0.0])
    params["noise"] = {group: 0.0 for group in lna_model.NOISE_NODES}
    params["noise"]["m3"] = 1e-21
    return params


# -- Known answers ------------------------------------------------------------

def test_ideal_cancellation_leaves_no_m1_noise():
    params = ideal()
    assert lna_model.cancellation_ratio(params) == pytest.approx(1.0)
    budget = lna_model.noise_budget(params)
    assert budget["m1"] < 1e-12 * budget["source"]
    assert lna_model.noise_figure(params) == pytest.approx(1.0)


def test_m1_noise_grows_when_the_sensing_sign_is_swapped():
    matched = lna_model.noise_budget(ideal())["m1"]
    removed = lna_model.noise_budget(ideal(gm3_s=[0.0, 0.0]))["m1"]
    swapped = lna_model.noise_budget(ideal(gm3_s=[-0.09, 0.0]))["m1"]
    assert matched < 1e-6 * removed < swapped


def test_sensing_gain():
    # Af 0.5, gm3 50 mS, RZ 200 ohm, gm1 Rs = 1: S21 = -5
    assert lna_model.s21(sensing_only(0.05)) == pytest.approx(-5.0, rel=1e-6)


def test_factor_two_in_gm3():
    single, double = sensing_only(0.05), sensing_only(0.10)
    gain_step = 20 * math.log10(abs(lna_model.s21(double) / lna_model.s21(single)))
    assert gain_step == pytest.approx(20 * math.log10(2), abs=1e-6)

    # M3's output noise stays, the source's grows by 4, so F - 1 falls by 4.
    excess = [lna_model.noise_figure(params) - 1 for params in (single, double)]
    expected = 1e-21 * (0.5 * 200) ** 2 / (KT0 * 50 * (5.0 / 2) ** 2)
    assert excess[0] == pytest.approx(expected, rel=1e-6)
    assert excess[1] == pytest.approx(expected / 4, rel=1e-6)


def test_floating_source_counts_both_ends():
    # Rf's noise enters between G and Y. Y alone would show none, since the
    # ideal network cancels whatever enters Y from ground.
    params = ideal()
    params["noise"] = {group: 0.0 for group in lna_model.NOISE_NODES}
    params["noise"]["rf"] = 1e-22
    floating = lna_model.noise_budget(params)["rf"]
    to_output = lna_model.transfers(params, lna_model.F_MODEL)
    assert floating == pytest.approx(1e-22 * abs(to_output["Y"] - to_output["G"]) ** 2, rel=1e-9, abs=0)
    assert floating > 10 * 1e-22 * abs(to_output["Y"]) ** 2


def test_susceptance_scales_with_frequency():
    assert lna_model.at(complex(1e-3, 2e-3), 2e9) == complex(1e-3, 4e-3)


def test_follower_high_pass():
    # 45 degrees of lead at 1 GHz puts the coupling corner at 1 GHz.
    params = ideal(af=[0.5, 0.5])
    ratio = abs(lna_model.follower_gain(params, 2e9)) / abs(lna_model.follower_gain(params, 1e9))
    assert ratio == pytest.approx((2 / math.sqrt(5)) / (1 / math.sqrt(2)), rel=1e-9)


def test_stored_corner():
    # parameters of the tt run; its transistor figures were 2.425 dB and 13.80 dB
    figures = lna_model.figures(lna_model.load(CASES / "params_tt.json"))
    assert figures["model_nf_db"] == pytest.approx(2.425, abs=0.05)
    assert figures["model_s21_db"] == pytest.approx(13.80, abs=0.2)


# -- Bad input ----------------------------------------------------------------

def stored():
    return json.loads((CASES / "params_tt.json").read_text())


@pytest.mark.parametrize("edit", [
    lambda data: data.pop("rf_ohm"),
    lambda data: data.update(rf_ohm="396"),
    lambda data: data.update(rf_ohm=float("nan")),
    lambda data: data.update(rc_ohm=-119.0),
    lambda data: data.update(gm3_s=[0.05]),
    lambda data: data.update(af=0.6),
    lambda data: data["noise"].pop("m3"),
    lambda data: data["noise"].update(extra=1e-22),
    lambda data: data["noise"].update(m1=-1e-22),
])
def test_bad_parameters_fail(tmp_path, edit):
    data = copy.deepcopy(stored())
    edit(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        lna_model.load(path)


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(stored())[:-40])
    with pytest.raises(SystemExit) as stop:
        lna_model.main([str(path)])
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        lna_model.main([str(tmp_path / "absent.json")])
    assert stop.value.code == 1
