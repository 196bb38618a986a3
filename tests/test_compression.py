# ==============================================================================
# test_compression.py  gain change between two tone windows
# ==============================================================================

import math

import numpy
import pytest

from pufstacklna.compression import gain_change_db, main

FREQ = 6e9


def write_tone(path, small_volts, large_volts, step_at=3e-9, stop=6e-9):
    """Output of a 6 GHz tone whose amplitude steps at `step_at`."""
    time = numpy.linspace(0.0, stop, 4001)
    amplitude = numpy.where(time < step_at, small_volts, large_volts)
    output = 0.02 + amplitude * numpy.sin(2 * math.pi * FREQ * time)
    rows = "\n".join(f" {t:.10e} {v:.10e} " for t, v in zip(time, output))
    path.write_text(" time v(rfout) \n" + rows + "\n")


def run(path, capsys, small_dbm=-40.0, large_dbm=-18.0):
    code = main([str(path), "--freq", "6e9", "--out", "v(rfout)",
                 "--small", "1e-9", "6", str(small_dbm),
                 "--large", "4e-9", "6", str(large_dbm)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, \
        captured.err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_one_db_compression(tmp_path, capsys):
    # 22 dB more input, 21 dB more output: 1 dB of compression.
    small = 0.01
    large = small * 10 ** (21 / 20)
    write_tone(tmp_path / "tone.dat", small, large)
    code, figures, _ = run(tmp_path / "tone.dat", capsys)
    assert code == 0
    assert figures["gain_change_db"] == pytest.approx(1.0, abs=0.01)
    # 0.01 V peak into 50 ohm is -30 dBm against -40 dBm available.
    assert figures["small_gain_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["large_gain_db"] == pytest.approx(9.0, abs=0.01)


def test_factor_two_in_amplitude_is_six_db(tmp_path, capsys):
    small = 0.01
    large = small * 10 ** (22 / 20) / 2
    write_tone(tmp_path / "tone.dat", small, large)
    _, figures, _ = run(tmp_path / "tone.dat", capsys)
    assert figures["gain_change_db"] == pytest.approx(6.02, abs=0.02)


def test_expansion_counts_as_change(tmp_path, capsys):
    small = 0.01
    large = small * 10 ** (23 / 20)
    write_tone(tmp_path / "tone.dat", small, large)
    _, figures, _ = run(tmp_path / "tone.dat", capsys)
    assert figures["gain_change_db"] == pytest.approx(1.0, abs=0.01)


def test_change_is_symmetric():
    assert gain_change_db(10.0, 9.2) == pytest.approx(0.8)
    assert gain_change_db(9.2, 10.0) == pytest.approx(0.8)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_small_tone_must_be_smaller(tmp_path, capsys):
    write_tone(tmp_path / "tone.dat", 0.01, 0.1)
    code, figures, error = run(tmp_path / "tone.dat", capsys,
                               small_dbm=-18.0, large_dbm=-40.0)
    assert code == 2
    assert figures == {}
    assert "less input power" in error


def test_window_past_the_data_fails(tmp_path, capsys):
    write_tone(tmp_path / "tone.dat", 0.01, 0.1, stop=4.5e-9)
    code, figures, error = run(tmp_path / "tone.dat", capsys)
    assert code == 2
    assert figures == {}


@pytest.mark.parametrize("name", ["wrdata_text_field.dat", "wrdata_empty.dat",
                                  "absent.dat"])
def test_bad_file_fails(cases, capsys, name):
    code = main([str(cases / name), "--freq", "6e9", "--out", "v(rfout)",
                 "--small", "1e-9", "6", "-40", "--large", "4e-9", "6",
                 "-18"])
    assert code == 2
    assert capsys.readouterr().err.startswith("compression: ")
