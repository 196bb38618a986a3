# ==============================================================================
# test_coil.py  quality factor and inductance of the coil model
# ==============================================================================
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).parent / "cases" / "coil_q.sp"
POINTS = ("3g1", "5g73", "10g6")
BAND_ROWS = 1501


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    folder = tmp_path_factory.mktemp("coil")
    result = subprocess.run([ngspice, "-b", str(DECK)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    measures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([lq][15]_\w+)\s*=\s*(\S+)", line)
        if match:
            measures[match.group(1)] = float(match.group(2))
    band = np.loadtxt(folder / "coil_band.dat", skiprows=1)
    wide = np.loadtxt(folder / "coil_wide.dat", skiprows=1)
    return measures, band, wide


def test_points(run):
    measures, _, _ = run
    for coil, inductance in (("1", 1e-9), ("5", 5e-9)):
        for point in POINTS:
            q = measures["q%s_%s" % (coil, point)]
            l_effective = measures["l%s_%s" % (coil, point)]
            assert math.isfinite(q) and math.isfinite(l_effective)
            assert abs(q / 10 - 1) <= 0.03, (coil, point, q)
            assert abs(l_effective / inductance - 1) <= 0.03, (coil, point, l_effective)


def test_band(run):
    _, band, _ = run
    assert band.shape == (BAND_ROWS, 5)
    frequency, q1, l1, q5, l5 = band.T
    assert frequency[0] == pytest.approx(3.1e9) and frequency[-1] == pytest.approx(10.6e9)
    assert np.all(np.abs(q1 / 10 - 1) <= 0.03), q1.min()
    assert np.all(np.abs(q5 / 10 - 1) <= 0.03), q5.min()
    assert np.all(np.abs(l1 / 1e-9 - 1) <= 0.03), (l1.min(), l1.max())
    assert np.all(np.abs(l5 / 5e-9 - 1) <= 0.03), (l5.min(), l5.max())


def test_wide(run):
    _, _, wide = run
    frequency, q1, q5, r1, r5 = wide.T
    assert frequency[-1] == pytest.approx(25e9)
    assert r1[0] <= 1.0 and r5[0] <= 5.0
    assert r1[0] > 0 and r5[0] > 0
    above_1g = (frequency >= 1e9) & (frequency <= 20e9)
    for q in (q1, q5):
        assert np.all((q[above_1g] >= 5) & (q[above_1g] <= 15)), (q[above_1g].min(), q[above_1g].max())
        assert np.all(q > 0), "coil turns capacitive below 25 GHz"
