# ==============================================================================
# test_stability_bench.py  worst-of and code count of the stability deck
# ==============================================================================
# The control block of benches/stability.sp runs on the stand-in two-port of
# tests/cases/stability_two_port.sp in ngspice.

import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT


def control_block():
    text = (ROOT / "benches" / "stability.sp").read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def run(tmp_path, current_zero=8e-3, current_step=0.4e-3, gain_zero=0.0,
        gain_step=0.0):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    deck = tmp_path / "stability.sp"
    deck.write_text(
        "* stability deck on a stand-in two-port\n"
        f".param vdd=1.8 current_zero={current_zero} "
        f"current_step={current_step} gain_zero={gain_zero} "
        f"gain_step={gain_step}\n"
        + (CASES / "stability_two_port.sp").read_text()
        + control_block() + "\n.end\n")
    result = subprocess.run([executable, "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}
    # ngspice exits 0 after errors in a control block; signoff voids them
    assert "error" not in log.lower(), log
    return result.returncode, figures, log


def test_known_pad(tmp_path):
    status, figures, log = run(tmp_path)
    assert status == 0, log
    assert figures["codes_measured"] == 16
    # S21 0.5, matched: |delta| 0.25 and k (1 + 0.25^2)/(2 * 0.25)
    assert figures["k_min"] == pytest.approx(2.125, rel=1e-3)
    assert figures["delta_max"] == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("gain_zero, gain_step, worst_code", [
    (0.0, 1e-3, 15),     # gain rises with the code, k falls
    (15e-3, -1e-3, 0),   # gain falls with the code
])
def test_worst_code_in_both_orders(tmp_path, gain_zero, gain_step,
                                   worst_code):
    status, figures, log = run(tmp_path, gain_zero=gain_zero,
                               gain_step=gain_step)
    assert status == 0, log
    assert figures["k_min_code"] == worst_code
    assert figures["delta_max_code"] == worst_code
    assert figures["k_min"] < 2.125


def test_core_off_fails(tmp_path):
    # a core left off by its operating point draws under the floor's 4 mA
    status, figures, log = run(tmp_path, current_zero=1e-3, current_step=0)
    assert status != 0
    assert figures["codes_measured"] == 0
    assert "k_min" not in figures
    assert "0 of 16 codes measured" in log


def test_current_that_does_not_rise_fails(tmp_path):
    status, figures, log = run(tmp_path, current_step=0)
    assert status != 0
    assert figures["codes_measured"] == 1
    assert "1 of 16 codes measured" in log



def test_large_k_is_kept(tmp_path):
    # the transconductance cancels the pad's forward path: S21 near 0 and
    # k near 2e16 at every code, above any starting bound
    status, figures, log = run(tmp_path, gain_zero=-1 / 37.5)
    assert status == 0, log
    assert figures["codes_measured"] == 16
    assert figures["k_min"] > 1e12
