# -----------------------------------------------------------------------------
# test_datasheet_tables.py  Least, typical and greatest of the datasheet
# -----------------------------------------------------------------------------
import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import datasheet_tables  # noqa: E402

CASES = ROOT / "tests" / "cases" / "doc"


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(CASES / "spec", folder)
    return folder


def test_spread_over_corners_and_samples(spec):
    values = datasheet_tables.read_values(spec / "values.csv")
    assert datasheet_tables.spread(values, ["s21", "s21_mismatch"]) == (12.0, 13.5, 14.0)


def test_spread_in_both_orders(spec):
    values = datasheet_tables.read_values(spec / "values.csv")
    assert datasheet_tables.spread(values[::-1], ["s21", "s21_mismatch"]) == (12.0, 13.5, 14.0)


def test_typical_takes_the_slower_ramp(spec):
    values = datasheet_tables.read_values(spec / "values.csv")
    assert datasheet_tables.spread(values, ["startup"]) == (0.1, 0.2, 0.6)


def test_trim_codes(spec):
    lines = datasheet_tables.trim_table(datasheet_tables.read_values(spec / "values.csv"))
    assert ["Power gain S21", "00", "11.90", "12.90", "12.90", "dB"] in lines
    assert ["Power gain S21", "11", "13.10", "14.10", "14.10", "dB"] in lines
    assert ["Least S21 in the band", "00", "10.10", "11.80", "11.80", "dB"] in lines
    assert ["Least S21 in the band", "11", "10.60", "12.20", "12.20", "dB"] in lines


def test_post_figure_per_folder(spec):
    # sp/tt_pins_1 is a run with the LNA off (S22 -0.01 dB), which is left out.
    values = datasheet_tables.read_post_figure(spec, "sp", "s22_db")
    assert datasheet_tables.spread(values, ["@sp.s22_db"]) == (-4.5, -3.5, -2.5)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        datasheet_tables.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", ["s21,tt,abc,dB,schematic", "s21,,13,dB,schematic", "s21,tt,nan,dB,schematic"])
def test_garbled_values_fail(spec, line):
    path = spec / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ValueError):
        datasheet_tables.read_values(path)


def test_post_figure_missing_fails(spec):
    (spec / "sp" / "ss_hot" / "post.log").write_text("s21_db = 12.5\n")
    with pytest.raises(ValueError, match="s22_db"):
        datasheet_tables.read_post_figure(spec, "sp", "s22_db")


def test_row_without_values_fails(spec):
    values = datasheet_tables.read_values(spec / "values.csv")
    with pytest.raises(ValueError, match="no values"):
        datasheet_tables.spread(values, ["nf"])


def test_command_fails_without_runs(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        datasheet_tables.main(["--runs", str(tmp_path), "--out", str(tmp_path)])
    assert stop.value.code == 1
    assert not list(tmp_path.glob("*.rst"))


def test_band_record(spec):
    lines = datasheet_tables.read_band(spec, ["tt"])
    assert lines[1] == ["tt", "1", "13.80", "13.85", "2.42", "2.43"]


def test_band_record_missing_corner_fails(spec):
    with pytest.raises(ValueError, match="missing"):
        datasheet_tables.read_band(spec, ["tt", "ss_hot"])


def test_band_record_garbled_fails(spec):
    path = spec / "model" / "tt" / "model_band.csv"
    path.write_text(path.read_text().replace("13.8533", "n/a"))
    with pytest.raises(ValueError, match="no number"):
        datasheet_tables.read_band(spec, ["tt"])


# -- Supply power at every corner and code ---------------------------------------
# The stored runs print 10 times the corner's place (tt 1, ss_hot 2, ss_cold 3,
# ff_cold 4) plus the code plus 0.25 mW.

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


@pytest.fixture
def power(tmp_path):
    folder = tmp_path / "power_runs"
    shutil.copytree(CASES / "power", folder)
    return folder


def test_power_by_code_and_corner(power):
    lines = datasheet_tables.power_table(datasheet_tables.read_power(power, CORNERS), CORNERS)
    assert lines[0] == ["00", "10.25", "20.25", "30.25", "40.25"]
    assert lines[2] == ["10", "12.25", "22.25", "32.25", "42.25"]


def test_power_corners_in_either_order(power):
    lines = datasheet_tables.power_table(datasheet_tables.read_power(power, CORNERS[::-1]), CORNERS[::-1])
    assert lines[3] == ["11", "43.25", "33.25", "23.25", "13.25"]


def test_power_missing_run_fails(power):
    shutil.rmtree(power / "power" / "ss_cold_code_3.0")
    with pytest.raises(ValueError, match="ss_cold, code 11"):
        datasheet_tables.read_power(power, CORNERS)


@pytest.mark.parametrize("text", ["pavg = 0.01\n", "pdc_mw = abc\n", "pdc_mw = 1\npdc_mw = 2\n"])
def test_power_garbled_log_fails(power, text):
    (power / "power" / "tt_code_1.0" / "run.log").write_text(text)
    with pytest.raises(ValueError, match="pdc_mw"):
        datasheet_tables.read_power(power, CORNERS)


def test_power_down_rows(spec):
    # The hot off current runs at ff_cold alone, so it has no typical value
    # and its one value is least and greatest;
    # EN = ENB runs at two pin codes, the greater at tt is typical.
    values = datasheet_tables.read_values(spec / "values.csv")
    assert datasheet_tables.spread(values, ["pins_illegal"]) == (0.0004, 0.3, 0.3)
    assert datasheet_tables.spread(values[::-1], ["pins_illegal"]) == (0.0004, 0.3, 0.3)
    lines = datasheet_tables.characteristics(values, [entry for entry in datasheet_tables.POWER_DOWN
                                                      if entry[2][0] in ("off_current", "off_current_hot")])
    assert lines[0][1:6] == ["15 us after EN falls", "0.040", "0.040", "0.060", "uA"]
    assert lines[1][1:6] == ["ff, bcs, 85 C, 1.32 V", "1.600", "", "1.600", "uA"]


# -- Least and greatest over the corners -----------------------------------------
# Supply power runs at tt alone in the signoff run; the power runs print
# 18.5 (tt), 11.5 (ss_hot), 12.5 (ss_cold) and 32.5 mW (ff_cold) at code 01,
# and 0.5 mW more for each code above it.

LINES = {entry[0]: entry for entry in datasheet_tables.CHARACTERISTICS}


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "datasheet_tables"
    shutil.copytree(ROOT / "tests" / "cases" / "datasheet_tables", folder)
    return folder


def line(values, name):
    return datasheet_tables.characteristics(values, [LINES[name]])[0]


def test_one_corner_is_typical_only(runs):
    values = datasheet_tables.read_values(runs / "values.csv")
    assert line(values, "M1's share of output noise") == [
        "M1's share of output noise", "1 GHz, typical (tt) only", "", "0.36", "", "%", "extracted layout"]


def test_one_corner_takes_the_slower_ramp(runs):
    values = datasheet_tables.read_values(runs / "values.csv")
    assert line(values, "Bias settling")[1:5] == ["after a 1 or 100 us ramp, typical (tt) only", "", "0.71", ""]


@pytest.mark.parametrize("order", [1, -1])
def test_four_corners_and_samples(runs, order):
    values = datasheet_tables.read_values(runs / "values.csv")[::order]
    assert line(values, "Noise figure")[1:5] == ["1 GHz, source at 290 K", "2.17", "2.49", "3.02"]


@pytest.mark.parametrize("order", [1, -1])
def test_supply_power_over_the_power_runs(runs, order):
    values = datasheet_tables.read_values(runs / "values.csv")[::order]
    power = datasheet_tables.read_power(runs / "power", CORNERS[::order])
    assert line(values, "Supply power")[1:5] == ["code 01, typical (tt) only", "", "18.50", ""]
    assert line(datasheet_tables.with_power(values, power), "Supply power")[1:6] == [
        "code 01", "11.50", "18.50", "32.50", "mW"]


def test_supply_power_without_code_01_fails(runs):
    power = [value for value in datasheet_tables.read_power(runs / "power", CORNERS)
             if value["at"]["code"] != "1"]
    with pytest.raises(ValueError, match="code 01"):
        datasheet_tables.with_power(datasheet_tables.read_values(runs / "values.csv"), power)


def test_supply_power_missing_run_fails(runs):
    shutil.rmtree(runs / "power" / "power" / "ff_cold_code_1.0")
    with pytest.raises(ValueError, match="ff_cold, code 01"):
        datasheet_tables.read_power(runs / "power", CORNERS)


def test_one_corner_in_samples_alone_fails(runs):
    values = datasheet_tables.read_values(runs / "values.csv")
    values = [value for value in values if value["row"] != "noise_share"]
    values.append({"row": "noise_share", "corner": "tt", "at": {}, "sample": "1", "value": 0.4, "unit": "%"})
    with pytest.raises(ValueError, match="samples alone"):
        line(values, "M1's share of output noise")


def test_line_without_values_fails(runs):
    values = datasheet_tables.read_values(runs / "values.csv")
    with pytest.raises(ValueError, match="no values"):
        line(values, "Input P1dB")


# -- Gain step by corner -------------------------------------------------------

STEP_LINES = {entry[0]: entry for entry in datasheet_tables.STEP}


@pytest.mark.parametrize("order", [1, -1])
def test_step_by_corner(spec, order):
    # Samples stay out of the table; two ways and two tied levels give the worst.
    values = datasheet_tables.read_values(spec / "values.csv")[::order]
    entries = [STEP_LINES[name] for name in ("Step at 1 GHz", "Step settling, either way", "Rollett K, STEP = STEPB")]
    lines = datasheet_tables.step_table(values, ["tt", "ss_hot", "ff_cold"], entries)
    assert lines[0] == ["Step at 1 GHz", "12.10", "12.70", "", "dB"]
    assert lines[1] == ["Step settling, either way", "0.011", "", "", "us"]
    assert lines[2] == ["Rollett K, STEP = STEPB", "41", "44", "", ""]


def test_step_row_without_values_fails(spec):
    values = [value for value in datasheet_tables.read_values(spec / "values.csv") if value["row"] != "step_db"]
    with pytest.raises(ValueError, match="step_db"):
        datasheet_tables.step_table(values, ["tt"], [STEP_LINES["Step at 1 GHz"]])


def test_post_figure_leaves_out_the_step_states(spec):
    # sp/tt_atten_0 ties both step pins low and sp/tt_atten_2_pins_1 is off in the step.
    values = datasheet_tables.read_post_figure(spec, "sp", "s22_db")
    assert {value["corner"] for value in values} == {"tt", "ss_hot"}
