# ==============================================================================
# test_wake.py  wake-up time from a tone's envelope
# ==============================================================================

import math

import numpy
import pytest

from pufstacklna import wake
from pufstacklna.tone import ToneError

FREQ = 6e9
EDGE = 20e-9
TAU = 10e-9


def tone(amplitude, stop=300e-9, points=64):
    """A 6 GHz tone whose amplitude follows amplitude(t - EDGE)."""
    t = numpy.arange(0.0, stop, 1.0 / FREQ / points)
    envelope = numpy.array([amplitude(x - EDGE) for x in t])
    return t, envelope * numpy.sin(2 * numpy.pi * FREQ * t)


def rising(x):
    return 0.01 if x < 0 else 1.0 - 0.99 * math.exp(-x / TAU)


def overshooting(x):
    return 0.01 if x < 0 else 1.0 + 2.0 * math.exp(-x / TAU)


def write(path, t, y):
    lines = ["time v(rfout)"] + [f"{a:.12e} {b:.12e}" for a, b in zip(t, y)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rising_tone_within_one_db():
    # 0.99 exp(-x/tau) < 1 - 10^(-1/20) at x = tau ln(0.99/0.1087)
    expected = TAU * math.log(0.99 / (1 - 10 ** (-1 / 20)))
    time, dip, settled = wake.wake_up(*tone(rising), FREQ, EDGE)
    assert time == pytest.approx(expected, abs=0.3e-9)
    assert settled == pytest.approx(1.0, rel=1e-3)
    assert dip < -30.0


def test_overshoot_counts_as_awake_only_within_one_db():
    # 2 exp(-x/tau) < 10^(1/20) - 1 at x = tau ln(2/0.1220)
    expected = TAU * math.log(2.0 / (10 ** (1 / 20) - 1))
    time, _, _ = wake.wake_up(*tone(overshooting), FREQ, EDGE)
    assert time == pytest.approx(expected, abs=0.3e-9)


def test_wrong_edge_moves_the_time():
    t, y = tone(rising)
    right, _, _ = wake.wake_up(t, y, FREQ, EDGE)
    late, _, _ = wake.wake_up(t, y, FREQ, EDGE + 10e-9)
    assert right - late == pytest.approx(10e-9, abs=0.3e-9)


def test_steady_tone_is_awake_at_the_edge():
    time, dip, _ = wake.wake_up(*tone(lambda x: 1.0), FREQ, EDGE)
    assert time == 0.0
    assert abs(dip) < 0.01


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_tone_still_moving_at_the_end_fails():
    with pytest.raises(ToneError, match="last quarter"):
        wake.wake_up(*tone(lambda x: 1.0 + x / 20e-9), FREQ, EDGE)


def test_edge_outside_the_data_fails():
    with pytest.raises(ToneError, match="outside"):
        wake.wake_up(*tone(rising), FREQ, 400e-9)


def test_no_tone_fails():
    with pytest.raises(ToneError):
        wake.wake_up(*tone(lambda x: 0.0), FREQ, EDGE)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_worst_of_two_in_both_orders(tmp_path, capsys):
    write(tmp_path / "fast.dat", *tone(lambda x: 1.0))
    write(tmp_path / "slow.dat", *tone(rising))
    for order in (["fast", "slow"], ["slow", "fast"]):
        runs = [f"{name}={tmp_path / name}.dat@{EDGE}" for name in order]
        assert wake.main(runs + ["--freq", "6e9", "--out", "v(rfout)",
                                 "--worst", ",".join(order)]) == 0
        printed = dict(line.split(" = ")
                       for line in capsys.readouterr().out.splitlines())
        assert float(printed["wake_ns"]) == pytest.approx(
            float(printed["wake_slow_ns"]))
        assert float(printed["wake_fast_ns"]) == 0.0
        assert float(printed["dip_db"]) == pytest.approx(
            float(printed["dip_slow_db"]))


def test_missing_file_fails(tmp_path):
    assert wake.main([f"a={tmp_path / 'none.dat'}@{EDGE}", "--freq", "6e9",
                      "--out", "v(rfout)"]) == 2


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bad.dat").write_text("time v(rfout)\n0 1\n1e-9 x\n")
    assert wake.main([f"a={tmp_path / 'bad.dat'}@{EDGE}", "--freq", "6e9",
                      "--out", "v(rfout)"]) == 2


def test_garbled_run_fails():
    with pytest.raises(SystemExit):
        wake.main(["no-edge.dat", "--freq", "6e9", "--out", "v(rfout)"])


def test_unknown_worst_name_fails(tmp_path):
    write(tmp_path / "a.dat", *tone(rising))
    assert wake.main([f"a={tmp_path / 'a.dat'}@{EDGE}", "--freq", "6e9",
                      "--out", "v(rfout)", "--worst", "a,b"]) == 2
