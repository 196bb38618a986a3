# ==============================================================================
# test_trim.py  trim code choice and readings checks
# ==============================================================================

import math
import shutil
import subprocess

import pytest

from pufstacklna.trim import (TrimError, choose_code, current_error_pct,
                              fixed_steps, parse_readings, read_readings,
                              write_code_raw)

TARGET = 10.9e-3

# 0.68 of target at code 0, rising 4% per code, as in trim_rising.txt
RISING = [(code, 0.68 * TARGET * 1.04**code) for code in range(16)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_nearest_code_above_target():
    # Code 9 lies 3.2% below and code 10 0.66% above: the floor would be 9.
    assert choose_code(RISING, TARGET) == 10
    assert current_error_pct(RISING, 10, TARGET) == pytest.approx(0.6566,
                                                                  abs=1e-3)


def test_nearest_code_below_target():
    # Code 11 lies 0.78% below and code 12 3.19% above, so the ceiling would
    # be 12 and the error must come out negative.
    assert choose_code(RISING, 11.5e-3) == 11
    assert current_error_pct(RISING, 11, 11.5e-3) == pytest.approx(-0.7788,
                                                                   abs=1e-3)


def test_factor_two_moves_the_code():
    doubled = [(code, 2.0 * current) for code, current in RISING]
    assert choose_code(doubled, 2.0 * TARGET) == 10
    assert choose_code(RISING, 1.22 * TARGET) == 15
    assert choose_code(doubled, 1.5 * TARGET) == 2


def test_file_known_answer(cases):
    readings = read_readings(cases / "trim_rising.txt")
    assert len(readings) == 16
    assert readings[8] == (8, 1.0144e-02)
    assert choose_code(readings, TARGET) == 10


def test_tie_goes_to_lower_code():
    # Binary fractions, so both distances are exactly equal.
    readings = [(2, 31 / 2048), (3, 33 / 2048)]
    assert choose_code(readings, 32 / 2048, codes=[2, 3]) == 2
    assert choose_code(readings[::-1], 32 / 2048, codes=[3, 2]) == 2


def test_subset_of_codes():
    readings = [(code, current) for code, current in RISING if code % 2 == 0]
    assert choose_code(readings, TARGET, codes=range(0, 16, 2)) == 10


# ------------------------------------------------------------------------------
# Order of readings
# ------------------------------------------------------------------------------

def test_result_does_not_depend_on_order(cases):
    shuffled = [RISING[index] for index in (7, 15, 0, 10, 3, 12, 9, 1, 14,
                                            5, 8, 2, 13, 6, 11, 4)]
    assert choose_code(RISING, TARGET) == 10
    assert choose_code(RISING[::-1], TARGET) == 10
    assert choose_code(shuffled, TARGET) == 10
    assert choose_code(dict(RISING[::-1]), TARGET) == 10
    assert choose_code(read_readings(cases / "trim_reversed.txt"),
                       TARGET) == 10


def test_two_unequal_readings_both_orders():
    readings = [(8, 10.6e-3), (9, 11.05e-3)]
    assert choose_code(readings, TARGET, codes=[8, 9]) == 9
    assert choose_code(readings[::-1], TARGET, codes=[9, 8]) == 9
    assert choose_code(readings, 10.7e-3, codes=[8, 9]) == 8
    assert choose_code(readings[::-1], 10.7e-3, codes=[8, 9]) == 8


# ------------------------------------------------------------------------------
# Bad readings
# ------------------------------------------------------------------------------

def replaced(code, current):
    return [(c, current if c == code else i) for c, i in RISING]


@pytest.mark.parametrize("current, words", [
    (math.nan, "code 9, current nan"),
    (math.inf, "code 9, current inf"),
    (-math.inf, "code 9, current -inf"),
    (0.0, "code 9, current 0.0"),
    (-10.55e-3, "code 9, current -0.01055"),
    ("10.55e-3", "code 9, current '10.55e-3'"),
    (None, "code 9, current None"),
])
def test_bad_current_is_named(current, words):
    with pytest.raises(TrimError, match=words.replace("(", r"\(")):
        choose_code(replaced(9, current), TARGET)


@pytest.mark.parametrize("code, words", [
    (16, "code 16 is outside 0 to 15"),
    (-1, "code -1 is outside 0 to 15"),
    (3.0, "code 3.0 is not an integer"),
    ("3", "code '3' is not an integer"),
    (True, "code True is not an integer"),
])
def test_bad_code_is_named(code, words):
    readings = RISING + [(code, 12.0e-3)]
    with pytest.raises(TrimError, match=words):
        choose_code(readings, TARGET)


def test_duplicated_code_is_named():
    readings = RISING + [(5, 9.02e-3)]
    with pytest.raises(TrimError, match="code 5 has two readings"):
        choose_code(readings, TARGET)


def test_missing_codes_are_named():
    readings = [(c, i) for c, i in RISING if c not in (3, 7)]
    with pytest.raises(TrimError, match="no reading for code 3, 7"):
        choose_code(readings, TARGET)


def test_reading_outside_measured_codes():
    with pytest.raises(TrimError, match="not measured: 12"):
        choose_code(RISING[:13], TARGET, codes=range(12))


def test_empty_readings():
    with pytest.raises(TrimError, match="no readings"):
        choose_code([], TARGET)
    with pytest.raises(TrimError, match="no readings"):
        choose_code({}, TARGET)


def test_reading_that_is_not_a_pair():
    with pytest.raises(TrimError, match="reading 2"):
        choose_code([(0, 7e-3), (1, 8e-3), 9e-3], TARGET, codes=[0, 1])


@pytest.mark.parametrize("target", [math.nan, math.inf, 0.0, -10.9e-3, "10.9e-3"])
def test_bad_target(target):
    with pytest.raises(TrimError, match="target"):
        choose_code(RISING, target)


def test_trim_error_is_a_value_error():
    assert issubclass(TrimError, ValueError)


# ------------------------------------------------------------------------------
# Parts that cannot be trimmed
# ------------------------------------------------------------------------------

def linear_dac(step, fixed=17.0):
    return [(code, step * (fixed + code)) for code in range(16)]


def test_fixed_steps_known_answer():
    assert fixed_steps(dict(linear_dac(0.4e-3))) == pytest.approx(17.0)
    assert fixed_steps(dict(linear_dac(0.4e-3, fixed=8.5))) == \
        pytest.approx(8.5)
    assert fixed_steps(dict(RISING)) == pytest.approx(18.728, abs=1e-3)


@pytest.mark.parametrize("target, words", [
    (1.3 * TARGET, r"nearest, code 15, reads 0.0133.* A \(-5.8%\)"),
    (0.64 * TARGET, r"nearest, code 0, reads 0.0074.* A \(\+6.25%\)"),
    (2.0 * TARGET, r"nearest, code 15, .*\(-38.8%\)"),
])
def test_target_out_of_reach(target, words):
    with pytest.raises(TrimError, match="no code reaches the target"):
        choose_code(RISING, target)
    with pytest.raises(TrimError, match=words):
        choose_code(RISING, target)


def test_reach_just_inside_and_outside():
    # code 15 reads 1.2247 times the target
    top = RISING[15][1]
    assert choose_code(RISING, top / 0.951) == 15
    with pytest.raises(TrimError, match="within 5%"):
        choose_code(RISING, top / 0.949)


def test_low_part_fails():
    # a plausible DAC whose code 15 reads 10% under the target
    with pytest.raises(TrimError, match=r"code 15, reads 0.00981 A \(-10%\)"):
        choose_code(linear_dac(0.9 * TARGET / 32), TARGET)


def test_flat_readings_fail():
    flat = [(code, 62e-6) for code in range(16)]
    with pytest.raises(TrimError, match="do not rise with the code: code 1 "):
        choose_code(flat, TARGET)


def test_stale_reading_fails():
    stale = [(code, RISING[8][1] if code == 9 else current)
             for code, current in RISING]
    with pytest.raises(TrimError, match="code 9 reads 0.0101438 A, code 8 "
                                        "0.0101438 A"):
        choose_code(stale, TARGET)


def test_swapped_bits_fail():
    # TRIM2 and TRIM3 wired to each other's units
    def swapped(code):
        return (code & 0b0011) | ((code & 0b0100) << 1) | ((code & 0b1000) >> 1)
    readings = [(code, 0.4e-3 * (17 + swapped(code))) for code in range(16)]
    with pytest.raises(TrimError, match="do not rise with the code: code 8 "):
        choose_code(readings, TARGET)


def test_falling_readings_fail_in_either_order():
    falling = [(code, 0.4e-3 * (32 - code)) for code in range(16)]
    with pytest.raises(TrimError, match="do not rise"):
        choose_code(falling, TARGET)
    with pytest.raises(TrimError, match="do not rise"):
        choose_code(falling[::-1], TARGET)


@pytest.mark.parametrize("fixed, accepted", [
    (11.9, False), (12.1, True), (24.9, True), (25.1, False)])
def test_dac_fit_just_inside_and_outside(fixed, accepted):
    # the target sits on code 8, so only the DAC's fit decides
    readings = linear_dac(TARGET / (fixed + 8), fixed)
    if accepted:
        assert choose_code(readings, TARGET) == 8
    else:
        with pytest.raises(TrimError, match="cannot come from this DAC"):
            choose_code(readings, TARGET)


def test_steep_and_shallow_readings_fail():
    steep = [(code, 0.3 * TARGET * 1.12**code) for code in range(16)]
    shallow = [(code, TARGET * (1 + 0.003 * (code - 8)))
               for code in range(16)]
    for readings in (steep, shallow):
        with pytest.raises(TrimError, match="cannot come from this DAC"):
            choose_code(readings, TARGET)


def test_one_reading_cannot_be_trimmed():
    with pytest.raises(TrimError, match="one reading"):
        choose_code([(8, TARGET)], TARGET, codes=[8])


# ------------------------------------------------------------------------------
# Readings files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("trim_nan.txt", r"line 11 \('9   nan'\): current nan is not finite"),
    ("trim_infinite.txt", r"line 5 \('3   inf'\): current inf is not finite"),
    ("trim_zero.txt", r"line 14 \('12  0'\): current 0.0 A is not positive"),
    ("trim_negative.txt", r"line 6 .*current -0.008671 A is not positive"),
    ("trim_garbled.txt", r"line 8 \('6   9.37e-'\): current '9.37e-' is "
                         r"not a number"),
    ("trim_fields.txt", r"line 4 .*expected CODE CURRENT, found 3 fields"),
    ("trim_code_float.txt", r"line 12 .*code '10.0' is not an integer"),
    ("trim_code_range.txt", r"line 18 .*code 16 is outside 0 to 15"),
])
def test_bad_file_line_is_named(cases, name, words):
    with pytest.raises(TrimError, match=words):
        read_readings(cases / name)


def test_file_duplicate_fails(cases):
    readings = read_readings(cases / "trim_duplicate.txt")
    with pytest.raises(TrimError, match="code 5 has two readings"):
        choose_code(readings, TARGET)


def test_file_missing_fails(cases):
    readings = read_readings(cases / "trim_missing.txt")
    with pytest.raises(TrimError, match="no reading for code 7$"):
        choose_code(readings, TARGET)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        read_readings(tmp_path / "absent.txt")


def test_comments_and_blank_lines():
    text = "# header\n\n0 7.0e-3   # first\n  \n1 8.0e-3\n"
    assert parse_readings(text) == [(0, 7.0e-3), (1, 8.0e-3)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_good_file(run_module, cases):
    result = run_module("pufstacklna.trim", str(cases / "trim_rising.txt"),
                        "--target", "10.9e-3")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "code = 10"
    name, value = lines[1].split(" = ")
    assert name == "current_error_pct"
    assert float(value) == pytest.approx(0.6606, abs=1e-3)


@pytest.mark.parametrize("name", ["trim_garbled.txt", "trim_missing.txt",
                                  "trim_duplicate.txt", "trim_nan.txt"])
def test_command_line_bad_file(run_module, cases, name):
    result = run_module("pufstacklna.trim", str(cases / name),
                        "--target", "10.9e-3")
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("trim: ")


@pytest.mark.parametrize("name, words", [
    ("trim_flat.txt", "do not rise with the code"),
    ("trim_stale.txt", "do not rise with the code: code 9"),
    ("trim_milliamps.txt", "no code reaches the target"),
])
def test_command_line_refuses_a_part(run_module, cases, tmp_path, name,
                                     words):
    raw = tmp_path / "code.raw"
    result = run_module("pufstacklna.trim", str(cases / name),
                        "--target", "10.9e-3", "--raw", str(raw))
    assert result.returncode == 2
    assert result.stdout == ""
    assert words in result.stderr
    assert not raw.exists()


def test_command_line_missing_file(run_module, tmp_path):
    result = run_module("pufstacklna.trim", str(tmp_path / "absent.txt"),
                        "--target", "10.9e-3")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


# ------------------------------------------------------------------------------
# Hand-over to a bench
# ------------------------------------------------------------------------------

def test_raw_code_loads_in_ngspice(run_module, cases, tmp_path):
    raw = tmp_path / "code.raw"
    result = run_module("pufstacklna.trim", str(cases / "trim_rising.txt"),
                        "--raw", str(raw))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "code = 10"

    deck = tmp_path / "load.sp"
    deck.write_text("* load the trim code\n"
                    "r1 a 0 1k\n"
                    ".control\n"
                    "op\n"
                    f"load {raw}\n"
                    "let doubled = code*2\n"
                    "print doubled\n"
                    ".endc\n"
                    ".end\n")
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    run = subprocess.run([executable, "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "doubled = 2.000000e+01" in run.stdout


def test_raw_code_rejects_a_bad_code(tmp_path):
    with pytest.raises(TrimError, match="outside"):
        write_code_raw(tmp_path / "code.raw", 16)
