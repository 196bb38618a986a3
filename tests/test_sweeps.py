# ==============================================================================
# test_sweeps.py  inputs, readings and records of the model sweeps
# ==============================================================================

import math

import pytest

from pufstacklna import model, sweeps
from pufstacklna.sweeps import (Record, SweepError, bench_figures,
                                card_for_code, complaint, corner_supplies,
                                emf, fitted_code, parse_corners,
                                read_corner_card, read_trim, sweep_intercepts)

CARD = {"y11_d": 0.02, "intercept_voltage": 0.3, "code": 8.0,
        "code_fit": 8.0, "current_zero": 7.8e-3, "current_step": 0.4e-3}


def sweep_rows(gain, lower_iip3, upper_iip3, floor_dbm=None):
    """Powers of an ideal cubic, compressed above -25 dBm."""
    rows = []
    for dbm in sweeps.SWEEP_DBM:
        row = {"input_dbm": dbm, "low": dbm + gain, "high": dbm + gain,
               "lower_product": 3 * dbm + gain - 2 * lower_iip3,
               "upper_product": 3 * dbm + gain - 2 * upper_iip3}
        if dbm > sweeps.FIT_LIMIT_DBM:
            row = dict(row, low=row["low"] - 5.0, lower_product=0.0)
        if floor_dbm is not None:
            row["lower_product"] = max(row["lower_product"], floor_dbm)
        rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Source and sweep
# ------------------------------------------------------------------------------

def test_emf_for_available_power():
    assert emf(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert emf(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert emf(-40.0) / emf(-20.0) == pytest.approx(0.1, rel=1e-12)


def test_emf_of_no_power_fails():
    with pytest.raises(SweepError, match="not finite"):
        emf(float("nan"))


def test_sweep_points():
    assert len(sweeps.SWEEP_DBM) == 17
    assert sweeps.SWEEP_DBM[0] == -40.0 and sweeps.SWEEP_DBM[-1] == 0.0
    kept = [dbm for dbm in sweeps.SWEEP_DBM if dbm <= sweeps.FIT_LIMIT_DBM]
    assert kept == [-40.0, -37.5, -35.0, -32.5, -30.0, -27.5, -25.0]


# ------------------------------------------------------------------------------
# Cards
# ------------------------------------------------------------------------------

def test_card_per_code_keeps_code_fit(tmp_path):
    changed = card_for_code(CARD, 15)
    assert changed["code"] == 15.0 and changed["code_fit"] == 8.0
    assert CARD["code"] == 8.0
    model.write_card(tmp_path / "card.inc", changed)
    again = model.read_card(tmp_path / "card.inc")
    assert again["code"] == 15.0 and again["code_fit"] == 8.0
    assert list(again) == list(CARD)


@pytest.mark.parametrize("code", [-1, 16, 3.0, True, "8"])
def test_card_for_a_code_outside_the_dac_fails(code):
    with pytest.raises(SweepError, match="not a trim code"):
        card_for_code(CARD, code)


def test_card_without_code_fit_fails():
    parameters = dict(CARD)
    del parameters["code_fit"]
    with pytest.raises(SweepError, match="no code_fit"):
        card_for_code(parameters, 3)
    with pytest.raises(SweepError, match="not a trim code"):
        fitted_code(dict(CARD, code_fit=7.5))


def test_missing_and_garbled_cards_fail(tmp_path):
    with pytest.raises(SweepError, match="is missing"):
        read_corner_card(tmp_path, "tt")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "lna_model.inc").write_text(
        ".model lna_model lna\n+ code = eight\n")
    with pytest.raises(model.ModelError):
        read_corner_card(tmp_path, "tt")


def test_deck_loads_the_model_first(tmp_path):
    deck = sweeps.model_run(tmp_path, "probe", tmp_path / "card.inc", 1.8,
                            sweeps.SPARAMETER_PORTS, ["op"])
    lines = deck.read_text().splitlines()
    control = lines.index(".control")
    assert lines[control + 1] == f"pre_osdi {sweeps.MODEL_OSDI}"
    assert f".include {tmp_path / 'card.inc'}" in lines
    assert "nlna rfin rfout vdd 0 lna_model" in lines
    assert "vdd  vdd 0 dc 1.8" in lines


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_corner_supplies_of_the_lock():
    supplies = corner_supplies()
    assert supplies["tt"] == 1.8 and supplies["fast_cold"] == 1.89
    assert parse_corners("tt,slow_hot", supplies) == ["tt", "slow_hot"]


def test_unknown_corner_and_garbled_lock_fail(tmp_path):
    with pytest.raises(SweepError, match="unknown corner"):
        parse_corners("tt,typical", {"tt": 1.8})
    with pytest.raises(SweepError, match="no corners given"):
        parse_corners(" , ", {"tt": 1.8})
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]]\nname = \"tt\"\nvdd = \n")
    with pytest.raises(SweepError, match="cannot read"):
        corner_supplies(garbled)
    garbled.write_text("[[corner]]\nname = \"tt\"\nvdd = -1.8\n")
    with pytest.raises(SweepError, match="positive vdd"):
        corner_supplies(garbled)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

TRIM_OUTPUT = """
Circuit: model sweep trim_code08

core_current = 1.096200e-02
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
s21_magnitude = 4.220000e+00
"""


def test_trim_run_output():
    s21_db, current = read_trim(TRIM_OUTPUT)
    assert s21_db == pytest.approx(20 * math.log10(4.22), abs=1e-9)
    assert current == pytest.approx(10.962e-3, rel=1e-9)


@pytest.mark.parametrize("output, message", [
    ("core_current = 1.0e-2\n", "no value for s21_magnitude"),
    (TRIM_OUTPUT + "core_current = 1.0e-2\n", "printed twice"),
    (TRIM_OUTPUT.replace("1.096200e-02", "1.09.6"), "unreadable value"),
    (TRIM_OUTPUT.replace("1.096200e-02", "nan"), "is nan"),
    (TRIM_OUTPUT.replace("1.096200e-02", "-1.096200e-02"), "not positive"),
    ("", "no value for core_current, s21_magnitude"),
])
def test_missing_or_garbled_output_fails(output, message):
    with pytest.raises(SweepError, match=message):
        read_trim(output)


def test_bench_figures(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text(
        "model: corner tt\niip3_dbm = -2.4062\niip3_transistor_dbm = -2.3388\n")
    figures = bench_figures(tmp_path, "tt",
                            ["iip3_dbm", "iip3_transistor_dbm"])
    assert figures == {"iip3_dbm": -2.4062, "iip3_transistor_dbm": -2.3388}
    with pytest.raises(SweepError, match="cannot read"):
        bench_figures(tmp_path, "slow_hot", ["iip3_dbm"])
    with pytest.raises(SweepError, match="no value for s21_6ghz_model_db"):
        bench_figures(tmp_path, "tt", ["s21_6ghz_model_db"])


def test_complaint_of_a_failed_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: probe\n\nParameter code is out of bounds!\n"
                   "op simulation(s) aborted\n")
    assert complaint(log) == "Parameter code is out of bounds!"
    log.write_text("Circuit: probe\n")
    assert complaint(log) == ""
    assert complaint(tmp_path / "absent.log") == ""


# ------------------------------------------------------------------------------
# Intercepts
# ------------------------------------------------------------------------------

def test_intercepts_of_an_ideal_cubic():
    lower, upper, worse = sweep_intercepts(sweep_rows(12.0, -2.0, -3.0))
    assert lower == pytest.approx(-2.0, abs=1e-9)
    assert upper == pytest.approx(-3.0, abs=1e-9)
    assert worse == upper


def test_product_on_a_floor_fails():
    with pytest.raises(SweepError, match="lower product at -40 dBm"):
        sweep_intercepts(sweep_rows(12.0, -2.0, -3.0, floor_dbm=-95.0))


def test_sweep_without_fit_points_fails():
    rows = [row for row in sweep_rows(12.0, -2.0, -3.0)
            if row["input_dbm"] > -27.5]
    with pytest.raises(SweepError, match="1 point"):
        sweep_intercepts(rows)
    rows = sweep_rows(12.0, -2.0, -3.0)
    del rows[0]["upper_product"]
    with pytest.raises(SweepError, match="lacks a power"):
        sweep_intercepts(rows)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_record_failure_line(tmp_path):
    record = Record("trim-sweep")
    record.add("corners tt")
    record.fail("tt code 15: ngspice exited with 1")
    path = record.write(tmp_path)
    assert path == tmp_path / "trim-sweep.txt"
    lines = path.read_text().splitlines()
    assert "FAILED  tt code 15: ngspice exited with 1" in lines
    assert lines[-1] == "result  FAILED, 1 failure(s)"
    assert record.status() == 1


def test_record_complete(tmp_path):
    record = Record("two-tone")
    record.add("IIP3 -2.40 dBm")
    assert record.write(tmp_path).read_text().splitlines()[-1] \
        == "result  complete"
    assert record.status() == 0


def test_target_without_cards_fails_in_its_record(tmp_path, monkeypatch):
    osdi = tmp_path / "lna.osdi"
    osdi.write_text("")
    monkeypatch.setattr(sweeps, "OUTPUT", tmp_path / "sweeps")
    monkeypatch.setattr(sweeps, "DOC", tmp_path / "doc")
    monkeypatch.setattr(sweeps, "MODEL_OSDI", osdi)
    status = sweeps.main(["trim-sweep", "--corner", "tt,fast_cold",
                          "--cards", str(tmp_path / "none")])
    assert status == 1
    text = (tmp_path / "sweeps" / "trim-sweep.txt").read_text()
    assert text.count("lna_model.inc is missing") == 2
    assert "plot    not drawn" in text
    assert not (tmp_path / "doc").exists()
