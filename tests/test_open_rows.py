# ==============================================================================
# test_open_rows.py  missed rows against the pending list
# ==============================================================================

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
PENDING = "pufstacklna:spec:blocker_vce  not met yet\nother_item  not built\n"


def run(tmp_path, log):
    (tmp_path / "pending").write_text(PENDING)
    (tmp_path / "log").write_text(log)
    return subprocess.run(["awk", "-f", str(ROOT / "tools/open_rows.awk"),
                           str(tmp_path / "pending"), str(tmp_path / "log")],
                          capture_output=True, text=True).returncode


def test_met_rows_pass(tmp_path):
    assert run(tmp_path, "row s21_min, met: 12.5 dB (at least 8) at tt\n") == 0


def test_missed_row_held_open_passes(tmp_path):
    log = ("row s21_min, met: 12.5 dB (at least 8) at tt\n"
           "row blocker_vce, missed: 2.8 V (at most 1.5) at tt vdd=1.89\n")
    assert run(tmp_path, log) == 0


def test_missed_row_not_held_open_fails(tmp_path):
    assert run(tmp_path, "row s21_min, missed: 7.5 dB (at least 8) at tt\n") == 1


def test_item_without_colon_holds_no_row(tmp_path):
    assert run(tmp_path, "row other_item, missed: 1 V (at most 0) at tt\n") == 1


def test_other_state_fails(tmp_path):
    assert run(tmp_path, "row blocker_vce, error: no value at tt\n") == 1


def test_log_without_rows_fails(tmp_path):
    assert run(tmp_path, "ngspice: no such file\n") == 1
