# ==============================================================================
# test_tone.py  tone amplitude, window mean, gain and supply power
# ==============================================================================

import math

import numpy
import pytest

from pufstacklna.tone import (ToneError, gain_db, mean_over_periods,
                              supply_power_w, tone_amplitude)

FREQ   = 6e9
PERIOD = 1 / FREQ


def uneven_time(stop, seed=7):
    """Time points with steps from 0.2 to 1.8 ps, as a transient takes."""
    steps = numpy.random.default_rng(seed).uniform(0.2e-12, 1.8e-12,
                                                   int(2 * stop / 1e-12))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


# ------------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------------

def test_sine_on_uneven_grid():
    time = uneven_time(3e-9)
    assert numpy.ptp(numpy.diff(time)) > 1e-12
    wave = 0.1 * numpy.sin(2 * math.pi * FREQ * time + 0.3)
    amplitude = tone_amplitude(time, wave, FREQ, 1e-9, 6)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_offset_and_harmonic_drop_out():
    time = uneven_time(3e-9)
    wave = (0.7 + 0.05 * numpy.cos(2 * math.pi * FREQ * time)
            + 0.2 * numpy.sin(2 * math.pi * 2 * FREQ * time))
    amplitude = tone_amplitude(time, wave, FREQ, 0.5e-9, 10)
    assert amplitude == pytest.approx(0.05, rel=1e-3)


def test_amplitude_scales():
    time = uneven_time(2e-9)
    wave = numpy.sin(2 * math.pi * FREQ * time)
    single = tone_amplitude(time, wave, FREQ, 0.5e-9, 4)
    double = tone_amplitude(time, 2 * wave, FREQ, 0.5e-9, 4)
    assert double / single == pytest.approx(2.0, rel=1e-9)
    assert single == pytest.approx(1.0, rel=1e-3)


def test_window_past_the_end_fails():
    time = uneven_time(2e-9)
    wave = numpy.sin(2 * math.pi * FREQ * time)
    with pytest.raises(ToneError, match="runs past the data"):
        tone_amplitude(time, wave, FREQ, 1.5e-9, 6)
    with pytest.raises(ToneError, match="runs past the data"):
        mean_over_periods(time, wave, FREQ, -1e-10, 2)


@pytest.mark.parametrize("periods", [0, -2, 1.5])
def test_bad_period_count_fails(periods):
    time = uneven_time(2e-9)
    wave = numpy.sin(2 * math.pi * FREQ * time)
    with pytest.raises(ToneError, match="periods"):
        tone_amplitude(time, wave, FREQ, 0.5e-9, periods)


def test_garbled_waveform_fails():
    time = uneven_time(2e-9)
    wave = numpy.sin(2 * math.pi * FREQ * time)
    wave[100] = math.nan
    with pytest.raises(ToneError, match="not finite"):
        tone_amplitude(time, wave, FREQ, 0.5e-9, 4)
    wave[100] = 0.0
    with pytest.raises(ToneError, match="not increasing"):
        tone_amplitude(time[::-1], wave, FREQ, 0.5e-9, 4)
    with pytest.raises(ToneError, match="equal 1-D arrays"):
        tone_amplitude(time, wave[:-1], FREQ, 0.5e-9, 4)


# ------------------------------------------------------------------------------
# Mean and supply power
# ------------------------------------------------------------------------------

def test_mean_over_whole_periods():
    time = uneven_time(3e-9)
    current = -10.9e-3 + 2e-3 * numpy.sin(2 * math.pi * FREQ * time)
    mean = mean_over_periods(time, current, FREQ, 1e-9, 6)
    assert mean == pytest.approx(-10.9e-3, rel=1e-4)


def test_supply_power_from_source_current():
    time = uneven_time(3e-9)
    current = -10.9e-3 + 2e-3 * numpy.sin(2 * math.pi * FREQ * time)
    power = supply_power_w(time, current, 1.8, FREQ, 1e-9, 6)
    assert power == pytest.approx(19.62e-3, rel=1e-4)


def test_swapped_supply_current_fails():
    time = uneven_time(3e-9)
    current = 10.9e-3 + 2e-3 * numpy.sin(2 * math.pi * FREQ * time)
    with pytest.raises(ToneError, match="not negative"):
        supply_power_w(time, current, 1.8, FREQ, 1e-9, 6)


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def test_gain_known_answers():
    # 0.1 V peak across 50 ohm is 0.1 mW, against -40 dBm (0.1 uW) available.
    assert gain_db(0.1, -40) == pytest.approx(30.0, abs=1e-9)
    assert gain_db(0.2, -40) == pytest.approx(36.0206, abs=1e-4)
    assert gain_db(0.1, -18) == pytest.approx(8.0, abs=1e-9)
    assert gain_db(0.1, -40, load_ohm=100) == pytest.approx(26.9897, abs=1e-4)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, math.nan])
def test_gain_of_no_signal_fails(amplitude):
    with pytest.raises(ToneError):
        gain_db(amplitude, -40)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

TONE_ARGUMENTS = ["--freq", "6e9", "--start", "1e-9", "--periods", "6",
                  "--out", "v(rfout)", "--supply-current", "i(vsup)",
                  "--vdd", "1.8", "--input-dbm", "-40"]


def test_command_line_on_ngspice_run(run_module, run_ngspice):
    folder = run_ngspice("tone_transient.sp")
    result = run_module("pufstacklna.tone", "tone.dat", *TONE_ARGUMENTS,
                        "--prefix", "small_",
                        environment={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["small_gain_db", "small_power_mw"]
    assert float(figures["small_gain_db"]) == pytest.approx(30.0, abs=0.01)
    assert float(figures["small_power_mw"]) == pytest.approx(32.4, rel=1e-4)


@pytest.mark.parametrize("change, words", [
    (["--out", "v(nothing)"], r"no column 'v\(nothing\)'"),
    (["--supply-current", "supply_current"], "not negative"),
    (["--start", "1.5e-9"], "runs past the data"),
])
def test_command_line_bad_request(run_module, run_ngspice, change, words):
    folder = run_ngspice("tone_transient.sp")
    result = run_module("pufstacklna.tone", str(folder / "tone.dat"),
                        *TONE_ARGUMENTS, *change)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words.replace("\\", "") in result.stderr


@pytest.mark.parametrize("name", ["wrdata_text_field.dat", "wrdata_empty.dat",
                                  "absent.dat"])
def test_command_line_bad_file(run_module, cases, name):
    result = run_module("pufstacklna.tone", str(cases / name),
                        *TONE_ARGUMENTS)
    assert result.returncode != 0
    assert result.stderr.startswith("tone: ")


@pytest.mark.parametrize("figures, names", [
    ("gain", ["gain_db"]), ("power", ["power_mw"])])
def test_command_line_one_figure(run_module, run_ngspice, figures, names):
    folder = run_ngspice("tone_transient.sp")
    result = run_module("pufstacklna.tone", "tone.dat", *TONE_ARGUMENTS,
                        "--figures", figures,
                        environment={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] \
        == names


def test_command_line_power_needs_supply(run_module, run_ngspice):
    folder = run_ngspice("tone_transient.sp")
    arguments = [argument for argument in TONE_ARGUMENTS
                 if argument not in ("--vdd", "1.8")]
    result = run_module("pufstacklna.tone", str(folder / "tone.dat"),
                        *arguments)
    assert result.returncode == 2
    assert "needs --supply-current and --vdd" in result.stderr
