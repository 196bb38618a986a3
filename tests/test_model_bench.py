# ==============================================================================
# test_model_bench.py  readings and pin levels of the model bench
# ==============================================================================

import math

import pytest

from conftest import load_bench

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
