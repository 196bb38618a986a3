# ==============================================================================
# test_noise.py  noise figure and its worst value in the band
# ==============================================================================

import math

import numpy
import pytest

from pufstacklna.noise import NoiseError, nf_max_db, noise_figure_db
from pufstacklna.wrdata import WrdataError

# Density of a 50 ohm resistor at 290 K, V/sqrt(Hz)
RESISTOR = math.sqrt(4 * 1.380649e-23 * 290 * 50)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_resistor_noise_is_three_db():
    assert RESISTOR == pytest.approx(8.9486e-10, rel=1e-4)
    assert noise_figure_db(RESISTOR) == pytest.approx(3.0103, abs=1e-4)


def test_four_times_the_power():
    assert noise_figure_db(2 * RESISTOR) == pytest.approx(6.9897, abs=1e-4)


def test_no_excess_noise_is_zero_db():
    assert noise_figure_db(0.0) == 0.0


def test_vectorised_and_source_resistance():
    figures = noise_figure_db(numpy.array([0.0, RESISTOR, 2 * RESISTOR]))
    assert figures == pytest.approx([0.0, 3.0103, 6.9897], abs=1e-4)
    # The same density over a 100 ohm source is half the reference power.
    assert noise_figure_db(RESISTOR, source_ohm=100) == pytest.approx(
        10 * math.log10(1.5), abs=1e-4)


@pytest.mark.parametrize("density", [math.nan, math.inf, -1e-9])
def test_bad_density_fails(density):
    with pytest.raises(NoiseError):
        noise_figure_db([RESISTOR, density])


def test_attenuator_from_ngspice(run_ngspice):
    # A matched 6 dB pad at 290 K between noiseless terminations.
    folder = run_ngspice("attenuator_noise.sp")
    worst, frequency = nf_max_db(folder / "noise.dat")
    assert worst == pytest.approx(6.0, abs=0.05)
    assert 3.1e9 <= frequency <= 10.6e9


# ------------------------------------------------------------------------------
# Worst value in the band
# ------------------------------------------------------------------------------

def test_peak_at_band_start(cases):
    worst, frequency = nf_max_db(cases / "noise_peak_start.dat")
    assert worst == pytest.approx(6.0206, abs=1e-4)
    assert frequency == 3.1e9


def test_peak_at_band_end(cases):
    worst, frequency = nf_max_db(cases / "noise_peak_end.dat")
    assert worst == pytest.approx(6.0206, abs=1e-4)
    assert frequency == 10.6e9


def test_peak_outside_band_is_not_picked(cases):
    # 3.05 and 10.65 GHz read 6.99 dB, inside the band 6.1 GHz reads 4.77 dB.
    worst, frequency = nf_max_db(cases / "noise_outside.dat")
    assert worst == pytest.approx(4.7712, abs=1e-4)
    assert frequency == 6.1e9


def test_band_needs_two_points(cases):
    with pytest.raises(NoiseError, match="fewer than 2 points"):
        nf_max_db(cases / "noise_narrow.dat")


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("noise_empty.dat", "empty file"),
    ("noise_nan.dat", "inoise_spectrum is nan"),
    ("noise_garbled.dat", "is not a number"),
    ("noise_no_column.dat", "no column 'inoise_spectrum'"),
])
def test_bad_file_fails(cases, name, words):
    with pytest.raises(WrdataError, match=words):
        nf_max_db(cases / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WrdataError, match="cannot read"):
        nf_max_db(tmp_path / "absent.dat")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(run_module, cases):
    result = run_module("pufstacklna.noise", str(cases / "noise_outside.dat"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["nf_max_db", "nf_max_freq_ghz", "nf_3p1_db",
                             "nf_6_db", "nf_10p6_db"]
    assert float(figures["nf_max_db"]) == pytest.approx(4.7712, abs=1e-3)
    assert float(figures["nf_max_freq_ghz"]) == pytest.approx(6.1)
    assert float(figures["nf_3p1_db"]) == pytest.approx(1.7609, abs=1e-3)
    assert float(figures["nf_6_db"]) == pytest.approx(4.7712, abs=1e-3)
    assert float(figures["nf_10p6_db"]) == pytest.approx(1.7609, abs=1e-3)


def test_command_line_signoff_folder(run_module, run_ngspice):
    folder = run_ngspice("attenuator_noise.sp")
    result = run_module("pufstacklna.noise",
                        environment={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("nf_max_db = 6.0")


@pytest.mark.parametrize("name", ["noise_empty.dat", "noise_nan.dat",
                                  "noise_garbled.dat", "noise_no_column.dat",
                                  "absent.dat"])
def test_command_line_bad_file(run_module, cases, name):
    result = run_module("pufstacklna.noise", str(cases / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("noise: ")


def test_command_line_without_folder(run_module):
    result = run_module("pufstacklna.noise")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
