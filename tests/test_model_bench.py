# ==============================================================================
# test_model_bench.py  readings and pin levels of the model bench
# ==============================================================================

import math
import tomllib

import numpy
import pytest

from conftest import ROOT, load_bench

bench = load_bench("model")


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_scalars_read_each_name():
    output = "\n".join(["current0 = 7.778e-03", "noise line = 3",
                        "s21_code15 = 4.81", "current1 = 8.1e-03"])
    values = bench.scalars(output, ["current0", "current1", "s21_code15"])
    assert values == {"current0": 7.778e-3, "current1": 8.1e-3,
                      "s21_code15": 4.81}


def test_scalars_missing_name_fails():
    with pytest.raises(bench.BenchError, match="no value for current1"):
        bench.scalars("current0 = 7.778e-03", ["current0", "current1"])


def test_scalars_twice_fails():
    output = "current0 = 7.778e-03\ncurrent0 = 7.9e-03"
    with pytest.raises(bench.BenchError, match="printed twice"):
        bench.scalars(output, ["current0"])


@pytest.mark.parametrize("value", ["7.7x-03", "nan", "inf"])
def test_scalars_bad_value_fails(value):
    with pytest.raises(bench.BenchError):
        bench.scalars(f"current0 = {value}", ["current0"])


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def test_emf_of_minus_30_dbm():
    # sqrt(8 x 50 ohm x 1 uW)
    assert bench.emf(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert bench.emf(-27.0) / bench.emf(-30.0) == pytest.approx(
        math.sqrt(10 ** 0.3), rel=1e-12)


def levels(code, vdd=1.8):
    found = {}
    for line in bench.code_lines(code, vdd):
        words = line.split()
        if words[0] == "alter" and words[1].startswith("vtrim"):
            found[int(words[1][5:])] = float(words[4])
    return found


def test_code_lines_bit_order():
    # code 5: TRIM0 and TRIM2 high, TRIM3 most significant
    assert levels(5) == {0: 1.8, 1: 0.0, 2: 1.8, 3: 0.0}
    assert levels(8) == {0: 0.0, 1: 0.0, 2: 0.0, 3: 1.8}
    assert levels(15, 1.71) == {0: 1.71, 1: 1.71, 2: 1.71, 3: 1.71}


def test_code_lines_hold_the_pwl_too():
    lines = bench.code_lines(1, 1.8)
    assert "alter @vtrim0[pwl] = [ 0 1.8 1 1.8 ]" in lines
    assert "alter @vtrim1[pwl] = [ 0 0.0 1 0.0 ]" in lines
    assert "alter @vsup[pwl] = [ 0 1.8 1 1.8 ]" in lines
    # EN held high, or a transient starts asleep
    assert "alter @ven[pwl] = [ 0 1.8 1 1.8 ]" in lines


# ------------------------------------------------------------------------------
# Gain change on the model
# ------------------------------------------------------------------------------

def write_tone(path, small_volts, large_volts, step_at=3e-9, stop=20e-9):
    """Output of a 6 GHz tone whose amplitude steps at `step_at`."""
    time = numpy.linspace(0.0, stop, 40001)
    amplitude = numpy.where(time < step_at, small_volts, large_volts)
    output = 0.01 + amplitude * numpy.sin(2 * math.pi * 6e9 * time)
    rows = "\n".join(f" {t:.10e} {v:.10e} " for t, v in zip(time, output))
    path.write_text(" time v(rfout) \n" + rows + "\n")


def test_compression_known_answer(tmp_path):
    # 0.01 V peak into 50 ohm is -30 dBm against -40 dBm available: 10 dB;
    # 22 dB more input and 21 dB more output: 1 dB of compression
    write_tone(tmp_path / "tone.dat", 0.01, 0.01 * 10 ** (21 / 20))
    small, large, change = bench.read_compression(tmp_path, "tone.dat")
    assert small == pytest.approx(10.0, abs=0.01)
    assert large == pytest.approx(9.0, abs=0.01)
    assert change == pytest.approx(1.0, abs=0.01)


def test_compression_factor_two_and_expansion(tmp_path):
    write_tone(tmp_path / "half.dat", 0.01, 0.01 * 10 ** (22 / 20) / 2)
    assert bench.read_compression(tmp_path, "half.dat")[2] == \
        pytest.approx(6.02, abs=0.02)
    write_tone(tmp_path / "more.dat", 0.01, 0.01 * 10 ** (23 / 20))
    small, large, change = bench.read_compression(tmp_path, "more.dat")
    assert large - small == pytest.approx(1.0, abs=0.01)
    assert change == pytest.approx(1.0, abs=0.01)


def test_compression_too_short_fails(tmp_path):
    write_tone(tmp_path / "tone.dat", 0.01, 0.1, stop=19e-9)
    with pytest.raises(bench.ToneError, match="runs past the data"):
        bench.read_compression(tmp_path, "tone.dat")


def test_compression_without_output_fails(tmp_path):
    (tmp_path / "tone.dat").write_text(" time v(out) \n 0 0 \n 1e-9 0 \n")
    with pytest.raises(bench.WrdataError, match="no column"):
        bench.read_compression(tmp_path, "tone.dat")


@pytest.mark.parametrize("name", ["wrdata_text_field.dat", "wrdata_empty.dat",
                                  "absent.dat"])
def test_compression_bad_file_fails(cases, name):
    with pytest.raises(bench.WrdataError):
        bench.read_compression(cases, name)


def test_compression_sources_add_to_the_large_tone():
    lines = bench.compression_ports()
    small = float(lines[0].split()[6])
    added = float(lines[1].split()[6])
    assert small == pytest.approx(bench.emf(-40.0), rel=1e-6)
    assert small + added == pytest.approx(bench.emf(-18.0), rel=1e-6)
    # the added tone starts in phase, on a whole period
    delay = float(lines[1].split()[8].rstrip(")"))
    assert delay * 6e9 == pytest.approx(round(delay * 6e9), abs=1e-9)


def test_compression_windows_match_the_compression_bench():
    config = tomllib.loads((ROOT / "signoff/pufstacklna.toml").read_text())
    post = next(entry["post"] for entry in config["bench"]
                if entry["name"] == "compression").split()
    small = post[post.index("--small") + 1:post.index("--small") + 4]
    large = post[post.index("--large") + 1:post.index("--large") + 4]
    assert [float(word) for word in small] == list(bench.SMALL_WINDOW)
    assert [float(word) for word in large] == list(bench.LARGE_WINDOW)
    assert float(post[post.index("--freq") + 1]) == bench.COMPRESSION_HZ
    deck = (ROOT / "benches/compression.sp").read_text()
    assert "tran 2.6p 20n 0 2.6p" in deck
    assert (bench.COMPRESSION_STEP_S, bench.COMPRESSION_STOP_S) == \
        (2.6e-12, 20e-9)
    assert "sin(0 0 6e9 3n)" in deck and bench.LARGE_START_S == 3e-9
