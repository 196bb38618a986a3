# ==============================================================================
# test_raw.py  raw reader and noise contributions
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

from pufstacklna.noise import (BOLTZMANN, NoiseError, T0, group_shares,
                               nf_part_db)
from pufstacklna.raw import RawError, read_raw

# tests/cases/noise_contributions.py: Q2 1 nV, buffer sqrt(3) nV, bias
# 0.1 nV per sqrt(Hz) at both points, with the buffer's source listed twice.
Q2, BUFFER, BIAS = 1.0, 3.0, 0.01

GENERATOR = Path(__file__).resolve().parent / "cases" / "noise_contributions.py"


@pytest.fixture
def raw_cases(tmp_path):
    spec = importlib.util.spec_from_file_location("noise_contributions",
                                                  GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.write_cases(tmp_path)
    return tmp_path


def test_reads_names_and_values(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions.raw")
    assert list(raw["frequency"]) == [6e9, 10.6e9]
    assert raw["onoise_q.xlna.xcore.xstack.xq2a.qnpn13g2"][1] == \
        pytest.approx(1e-9)
    # the repeated name is kept, not dropped
    assert "onoise_n.xlna.xcore.xbuffer.xre3.nr1_body#2" in raw


def test_group_shares_known_answer(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions.raw")
    shares = group_shares(raw, 10.6e9)
    total = Q2 + BUFFER + BIAS
    assert shares["q2"] == pytest.approx(Q2 / total, rel=1e-6)
    assert shares["buffer"] == pytest.approx(BUFFER / total, rel=1e-6)
    assert shares["bias"] == pytest.approx(BIAS / total, rel=1e-6)


def test_nf_part_known_answer():
    # Amplifier noise equal to the source's gives 3.01 dB; without half of
    # it the figure is 10 log10(1.5) = 1.76 dB.
    inoise = math.sqrt(4 * BOLTZMANN * T0 * 50)
    assert nf_part_db(inoise, 0.5) == pytest.approx(3.0103 - 1.7609,
                                                    abs=1e-3)
    assert nf_part_db(inoise, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_unbalanced_total_fails(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions_unbalanced.raw")
    with pytest.raises(NoiseError, match="add up"):
        group_shares(raw, 10.6e9)


def test_missing_group_fails(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions.raw")
    with pytest.raises(NoiseError, match="no device matches"):
        group_shares(raw, 10.6e9, groups=(("mixer", ".xmixer."),))


def test_frequency_far_from_data_fails(raw_cases):
    raw = read_raw(raw_cases / "noise_contributions.raw")
    with pytest.raises(NoiseError, match="no point near"):
        group_shares(raw, 3.1e9)


@pytest.mark.parametrize("name, words", [
    ("noise_contributions_short.raw", "values where"),
    ("noise_contributions_garbled.raw", "not a number"),
    ("noise_contributions_complex.raw", "complex"),
    ("absent.raw", "cannot read"),
])
def test_bad_raw_fails(raw_cases, name, words):
    with pytest.raises(RawError, match=words):
        read_raw(raw_cases / name)


def test_command_line_prints_parts(run_module, raw_cases, tmp_path):
    # a flat 1 nV/sqrt(Hz) input noise over the band
    rows = "\n".join(f" {f:.8e}  1.0e-09  1.0e-09 "
                     for f in (3.1e9, 6e9, 10.6e9))
    (tmp_path / "noise.dat").write_text(
        " frequency inoise_spectrum onoise_spectrum \n" + rows + "\n")
    result = run_module("pufstacklna.noise", str(tmp_path / "noise.dat"),
                        "--contributions",
                        str(raw_cases / "noise_contributions.raw"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["buffer_noise_share_pct"]) == \
        pytest.approx(100 * BUFFER / (Q2 + BUFFER + BIAS), abs=1e-3)
    assert "q2_nf_part_db" in figures and "bias_nf_part_db" in figures
