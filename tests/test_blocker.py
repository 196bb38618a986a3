# ==============================================================================
# test_blocker.py  gain recovery after a blocker tone
# ==============================================================================

import math

import numpy
import pytest

from pufstacklna import blocker
from pufstacklna.tone import ToneError

FREQ = 6e9
BLOCKER = 3.1e9
START = 20e-9
END = 60e-9
TAU = 10e-9


def record(after, stop=200e-9, points=64, during=0.05):
    """A 6 GHz tone of amplitude 1 before START, `during` under a 3.1 GHz
    blocker of amplitude 3 from START to END, and after(t - END) after it."""
    t = numpy.arange(0.0, stop, 1.0 / FREQ / points)
    amplitude = numpy.array([1.0 if x < START else during if x < END
                             else after(x - END) for x in t])
    y = amplitude * numpy.sin(2 * numpy.pi * FREQ * t)
    y += numpy.where((t >= START) & (t < END),
                     3.0 * numpy.sin(2 * numpy.pi * BLOCKER * t), 0.0)
    return t, y


def rising(x):
    return 1.0 - 0.9 * math.exp(-x / TAU)


def falling(x):
    return 1.0 + 2.0 * math.exp(-x / TAU)


def measure(t, y, end=END):
    reference = blocker.reference_amplitude(t, y, FREQ, 2e-9, START)
    return blocker.recovery(t, y, FREQ, end, reference)


def write(path, t, y):
    lines = ["time v(rfout)"] + [f"{a:.12e} {b:.12e}" for a, b in zip(t, y)]
    path.write_text("\n".join(lines) + "\n")


def main(path, end=END):
    return blocker.main([f"a={path}@{end}", "--freq", "6e9", "--out",
                         "v(rfout)", "--reference", "2e-9", str(START)])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rising_gain_within_one_db():
    # 0.9 exp(-x/tau) < 1 - 10^(-1/20) at x = tau ln(0.9/0.1087)
    expected = TAU * math.log(0.9 / (1 - 10 ** (-1 / 20)))
    time, dip = measure(*record(rising))
    assert time == pytest.approx(expected, abs=0.3e-9)
    # the first period after the end averages a little of the rise
    assert dip == pytest.approx(20 * math.log10(0.1), abs=0.7)


def test_gain_above_the_reference_counts_until_within_one_db():
    # 2 exp(-x/tau) < 10^(1/20) - 1 at x = tau ln(2/0.1220)
    expected = TAU * math.log(2.0 / (10 ** (1 / 20) - 1))
    time, _ = measure(*record(falling))
    assert time == pytest.approx(expected, abs=0.3e-9)


def test_reference_is_the_gain_before_the_blocker():
    # settles 2 dB low: recovered against its own end, never against before
    low = 10 ** (-2 / 20)
    t, y = record(lambda x: low)
    with pytest.raises(ToneError, match="not recovered"):
        measure(t, y)


def test_later_end_shortens_the_time():
    t, y = record(rising)
    right, _ = measure(t, y)
    late, _ = measure(t, y, END + 10e-9)
    assert right - late == pytest.approx(10e-9, abs=0.3e-9)


def test_untouched_tone_recovers_at_once():
    time, dip = measure(*record(lambda x: 1.0, during=1.0))
    assert time == 0.0
    assert abs(dip) < 0.01


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_short_record_fails():
    # within 1 dB from 21 ns after the end, record ends 25 ns after it
    with pytest.raises(ToneError, match="not recovered"):
        measure(*record(rising, stop=END + 25e-9))


def test_record_too_short_to_hold_fails():
    # never outside 1 dB, but 30 periods after the end, fewer than 60
    with pytest.raises(ToneError, match="not recovered"):
        measure(*record(lambda x: 1.0, stop=END + 5e-9, during=1.0))


def test_no_tone_before_the_blocker_fails():
    t, y = record(rising)
    y = numpy.where(t < START, 0.0, y)
    with pytest.raises(ToneError):
        measure(t, y)


def test_reference_window_without_a_period_fails():
    t, y = record(rising)
    with pytest.raises(ToneError, match="no whole period"):
        blocker.reference_amplitude(t, y, FREQ, 2e-9, 2.1e-9)


def test_end_outside_the_data_fails():
    with pytest.raises(ToneError, match="outside"):
        measure(*record(rising), end=400e-9)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_worst_of_two_in_both_orders(tmp_path, capsys):
    write(tmp_path / "fast.dat", *record(lambda x: 1.0, during=1.0))
    write(tmp_path / "slow.dat", *record(rising))
    for order in (["fast", "slow"], ["slow", "fast"]):
        runs = [f"{name}={tmp_path / name}.dat@{END}" for name in order]
        assert blocker.main(runs + ["--freq", "6e9", "--out", "v(rfout)",
                                    "--reference", "2e-9", str(START),
                                    "--worst", ",".join(order)]) == 0
        printed = dict(line.split(" = ")
                       for line in capsys.readouterr().out.splitlines())
        assert float(printed["recovery_ns"]) == pytest.approx(
            float(printed["recovery_slow_ns"]))
        assert float(printed["recovery_fast_ns"]) == 0.0
        assert float(printed["recovery_slow_ns"]) > 20.0
        assert float(printed["recovery_dip_db"]) == pytest.approx(
            float(printed["recovery_dip_slow_db"]))


def test_unrecovered_run_prints_no_number(tmp_path, capsys):
    write(tmp_path / "low.dat", *record(lambda x: 0.5))
    assert main(tmp_path / "low.dat") == 2
    assert capsys.readouterr().out == ""


def test_reference_after_the_end_fails(tmp_path):
    write(tmp_path / "a.dat", *record(rising))
    assert blocker.main([f"a={tmp_path / 'a.dat'}@{START - 5e-9}", "--freq",
                         "6e9", "--out", "v(rfout)", "--reference", "2e-9",
                         str(START)]) == 2


def test_missing_file_fails(tmp_path):
    assert main(tmp_path / "none.dat") == 2


def test_garbled_file_fails(cases):
    assert main(cases / "blocker_garbled.dat") == 2


def test_missing_column_fails(cases):
    assert main(cases / "blocker_no_output.dat") == 2


def test_garbled_run_fails():
    with pytest.raises(SystemExit):
        blocker.main(["no-end.dat", "--freq", "6e9", "--out", "v(rfout)",
                      "--reference", "2e-9", "20e-9"])


def test_missing_reference_fails(tmp_path):
    with pytest.raises(SystemExit):
        blocker.main([f"a={tmp_path / 'a.dat'}@{END}", "--freq", "6e9",
                      "--out", "v(rfout)"])


def test_unknown_worst_name_fails(tmp_path):
    write(tmp_path / "a.dat", *record(rising))
    assert blocker.main([f"a={tmp_path / 'a.dat'}@{END}", "--freq", "6e9",
                         "--out", "v(rfout)", "--reference", "2e-9",
                         str(START), "--worst", "a,b"]) == 2
