# ==============================================================================
# test_twotone.py  third-order products and intercepts from two tones
# ==============================================================================

import math

import numpy
import pytest

from pufstacklna.twotone import (TwoToneError, intercept_dbm, output_dbm,
                                 products, swept_intercept_dbm, tone_powers,
                                 two_tone_intercepts)

LOW      = 4.0e9
HIGH     = 4.1e9
START    = 2e-9             # window of 10 ns, one period of the spacing
INPUT    = -30.0            # dBm per tone
DB_TWICE = 10 * math.log10(2)


def uneven_time(stop, seed=7):
    """Time points with steps from 0.2 to 1.8 ps, as a transient takes."""
    steps = numpy.random.default_rng(seed).uniform(0.2e-12, 1.8e-12,
                                                   int(2 * stop / 1e-12))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


TIME = uneven_time(14e-9)


def two_tones(a_low, a_high, b_lower, b_upper):
    """Both tones, both products, an offset and a second harmonic."""
    def tone(amplitude, frequency, phase):
        return amplitude * numpy.cos(2 * math.pi * frequency * TIME + phase)
    return (0.9 + tone(a_low, LOW, 0.3) + tone(a_high, HIGH, -1.1)
            + tone(b_lower, 2 * LOW - HIGH, 2.0)
            + tone(b_upper, 2 * HIGH - LOW, 0.7)
            + tone(0.02, 2 * LOW, -0.4))


def expected(a_low, a_high, b_lower, b_upper):
    """Pin + (Pfund - P3) / 2 is Pin + 10 log10(a / b) for peak amplitudes."""
    return (INPUT + 10 * math.log10(a_low / b_lower),
            INPUT + 10 * math.log10(a_high / b_upper))


# ------------------------------------------------------------------------------
# Tones and powers
# ------------------------------------------------------------------------------

def test_product_frequencies():
    assert products(LOW, HIGH) == (3.9e9, 4.2e9)
    assert products(1e9, 1.5e9) == (0.5e9, 2e9)


@pytest.mark.parametrize("low, high, words", [
    (HIGH, LOW, "rising order"),
    (LOW, LOW, "rising order"),
    (0.0, HIGH, "rising order"),
    (math.nan, HIGH, "finite"),
    (LOW, math.inf, "finite"),
    (LOW, 2 * LOW, "too far apart"),
    (LOW, 9e9, "too far apart"),
])
def test_bad_tones_fail(low, high, words):
    with pytest.raises(TwoToneError, match=words):
        products(low, high)


def test_output_power_known_answers():
    # 1 V peak across 50 ohm is 10 mW
    assert output_dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert output_dbm(0.1) == pytest.approx(-10.0, abs=1e-12)
    assert output_dbm(2.0) == pytest.approx(10 + 2 * DB_TWICE, abs=1e-12)
    assert output_dbm(1.0, load_ohm=100) == pytest.approx(10 - DB_TWICE,
                                                          abs=1e-12)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, math.nan, math.inf])
def test_output_power_of_no_signal_fails(amplitude):
    with pytest.raises(TwoToneError, match="amplitude"):
        output_dbm(amplitude)


def test_tone_powers_on_uneven_grid():
    assert numpy.ptp(numpy.diff(TIME)) > 1e-12
    powers = tone_powers(TIME, two_tones(0.1, 0.08, 1e-3, 2e-3), LOW, HIGH,
                         START)
    assert list(powers) == ["lower_product", "low", "high", "upper_product"]
    assert powers["low"] == pytest.approx(output_dbm(0.1), abs=0.01)
    assert powers["high"] == pytest.approx(output_dbm(0.08), abs=0.01)
    assert powers["lower_product"] == pytest.approx(output_dbm(1e-3),
                                                    abs=0.01)
    assert powers["upper_product"] == pytest.approx(output_dbm(2e-3),
                                                    abs=0.01)


# ------------------------------------------------------------------------------
# Intercepts of a synthetic waveform
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitudes", [
    (0.1, 0.08, 1e-3, 2e-3),
    (0.1, 0.08, 2e-3, 1e-3),
    (0.05, 0.12, 0.4e-3, 0.3e-3),
])
def test_intercepts_known_answer(amplitudes):
    powers = tone_powers(TIME, two_tones(*amplitudes), LOW, HIGH, START)
    lower, upper, worst = two_tone_intercepts(powers, INPUT)
    lower_expected, upper_expected = expected(*amplitudes)
    assert lower == pytest.approx(lower_expected, abs=0.01)
    assert upper == pytest.approx(upper_expected, abs=0.01)
    assert worst == min(lower, upper)


def test_worst_is_the_lower_in_both_orders():
    # upper product larger: the upper intercept is worse
    powers = tone_powers(TIME, two_tones(0.1, 0.08, 1e-3, 2e-3), LOW, HIGH,
                         START)
    lower, upper, worst = two_tone_intercepts(powers, INPUT)
    assert worst == upper
    assert worst == pytest.approx(INPUT + 16.0206, abs=0.01)
    # lower product larger: the lower intercept is worse
    powers = tone_powers(TIME, two_tones(0.1, 0.08, 2e-3, 1e-3), LOW, HIGH,
                         START)
    lower, upper, worst = two_tone_intercepts(powers, INPUT)
    assert worst == lower
    assert worst == pytest.approx(INPUT + 16.9897, abs=0.01)


def test_product_off_by_two_moves_three_db():
    base = tone_powers(TIME, two_tones(0.1, 0.1, 1e-3, 1e-3), LOW, HIGH,
                       START)
    doubled = tone_powers(TIME, two_tones(0.1, 0.1, 2e-3, 1e-3), LOW, HIGH,
                          START)
    lower, upper, _ = two_tone_intercepts(base, INPUT)
    lower_doubled, upper_doubled, worst = two_tone_intercepts(doubled, INPUT)
    assert lower - lower_doubled == pytest.approx(DB_TWICE, abs=0.01)
    assert upper_doubled == pytest.approx(upper, abs=0.01)
    assert worst == lower_doubled


def test_intercepts_from_powers_both_orders():
    powers = {"low": -10.0, "high": -12.0, "lower_product": -50.0,
              "upper_product": -44.0}
    assert two_tone_intercepts(powers, INPUT) == (-10.0, -14.0, -14.0)
    powers = {"low": -12.0, "high": -10.0, "lower_product": -44.0,
              "upper_product": -50.0}
    assert two_tone_intercepts(powers, INPUT) == (-14.0, -10.0, -14.0)


def test_missing_power_fails():
    powers = {"low": -10.0, "high": -12.0, "lower_product": -50.0}
    with pytest.raises((KeyError, TwoToneError)):
        two_tone_intercepts(powers, INPUT)


# ------------------------------------------------------------------------------
# Bad waveforms and windows
# ------------------------------------------------------------------------------

WAVE = two_tones(0.1, 0.08, 1e-3, 2e-3)


@pytest.mark.parametrize("low, high, words", [
    (HIGH, LOW, "rising order"),
    (LOW, 2.1 * LOW, "too far apart"),
    (LOW, 4.3e9, "not a whole multiple"),
    (LOW, 4.07e9, "not a whole multiple"),
])
def test_bad_tones_in_waveform_fail(low, high, words):
    with pytest.raises(TwoToneError, match=words):
        tone_powers(TIME, WAVE, low, high, START)


@pytest.mark.parametrize("start", [4.5e-9, -1e-10])
def test_window_past_the_data_fails(start):
    with pytest.raises(TwoToneError, match="runs past the data"):
        tone_powers(TIME, WAVE, LOW, HIGH, start)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_sample_fails(value):
    wave = WAVE.copy()
    wave[5000] = value
    with pytest.raises(TwoToneError, match="not finite"):
        tone_powers(TIME, wave, LOW, HIGH, START)


def test_garbled_waveform_fails():
    with pytest.raises(TwoToneError, match="equal 1-D arrays"):
        tone_powers(TIME, WAVE[:-1], LOW, HIGH, START)
    with pytest.raises(TwoToneError, match="not increasing"):
        tone_powers(TIME[::-1], WAVE, LOW, HIGH, START)


# ------------------------------------------------------------------------------
# Intercept from one power
# ------------------------------------------------------------------------------

def test_intercept_known_answer():
    assert intercept_dbm(-30.0, -10.0, -50.0) == pytest.approx(-10.0)
    assert intercept_dbm(-30.0, -10.0, -50.0 + DB_TWICE) == pytest.approx(
        -10.0 - DB_TWICE / 2)


@pytest.mark.parametrize("fundamental, product", [
    (-10.0, -5.0), (-10.0, -10.0)])
def test_product_not_below_fundamental_fails(fundamental, product):
    with pytest.raises(TwoToneError, match="not below the fundamental"):
        intercept_dbm(-30.0, fundamental, product)


@pytest.mark.parametrize("powers", [
    (math.nan, -10.0, -50.0), (-30.0, math.inf, -50.0),
    (-30.0, -10.0, -math.inf)])
def test_intercept_of_non_finite_power_fails(powers):
    with pytest.raises(TwoToneError, match="not finite"):
        intercept_dbm(*powers)


# ------------------------------------------------------------------------------
# Swept intercept
# ------------------------------------------------------------------------------

GAIN      = 18.0
INTERCEPT = -7.0
SWEEP     = numpy.arange(-40.0, -29.0, 2.0)


def sweep(inputs=SWEEP, gain=GAIN, intercept=INTERCEPT):
    """Slope-1 and slope-3 lines that meet at the intercept."""
    inputs = numpy.array(inputs, dtype=float)
    return inputs, inputs + gain, 3 * inputs + gain - 2 * intercept


def test_swept_intercept_known_answer():
    assert swept_intercept_dbm(*sweep()) == pytest.approx(INTERCEPT,
                                                          abs=1e-9)
    assert swept_intercept_dbm(*sweep(gain=-3.0, intercept=4.5)) == \
        pytest.approx(4.5, abs=1e-9)
    assert swept_intercept_dbm(*sweep([-35.0, -25.0])) == \
        pytest.approx(INTERCEPT, abs=1e-9)


def test_swept_intercept_in_any_order():
    inputs, fundamentals, products_ = sweep()
    order = [3, 0, 5, 1, 4, 2]
    assert swept_intercept_dbm(inputs[order], fundamentals[order],
                               products_[order]) == pytest.approx(INTERCEPT)
    assert swept_intercept_dbm(list(inputs[::-1]), list(fundamentals[::-1]),
                               list(products_[::-1])) == \
        pytest.approx(INTERCEPT)


def test_swept_product_off_by_two():
    inputs, fundamentals, products_ = sweep()
    moved = swept_intercept_dbm(inputs, fundamentals, products_ + DB_TWICE)
    assert moved == pytest.approx(INTERCEPT - DB_TWICE / 2, abs=1e-9)
    moved = swept_intercept_dbm(inputs, fundamentals + DB_TWICE, products_)
    assert moved == pytest.approx(INTERCEPT + DB_TWICE / 2, abs=1e-9)


def test_swept_offsets_are_averaged():
    inputs, fundamentals, products_ = sweep()
    scatter = numpy.array([0.3, -0.3, 0.1, -0.1, 0.2, -0.2])
    assert swept_intercept_dbm(inputs, fundamentals + scatter,
                               products_ - scatter) == \
        pytest.approx(INTERCEPT, abs=1e-9)


def test_swept_single_point_fails():
    with pytest.raises(TwoToneError, match="at least two"):
        swept_intercept_dbm([-30.0], [-12.0], [-62.0])
    with pytest.raises(TwoToneError, match="at least two"):
        swept_intercept_dbm([], [], [])


def test_swept_unequal_lengths_fail():
    inputs, fundamentals, products_ = sweep()
    with pytest.raises(TwoToneError, match="equal lists"):
        swept_intercept_dbm(inputs, fundamentals[:-1], products_)
    with pytest.raises(TwoToneError, match="equal lists"):
        swept_intercept_dbm(inputs, fundamentals, products_[1:])
    with pytest.raises(TwoToneError, match="equal lists"):
        swept_intercept_dbm(inputs.reshape(2, 3), fundamentals.reshape(2, 3),
                            products_.reshape(2, 3))


def test_swept_repeated_power_fails():
    inputs, fundamentals, products_ = sweep()
    inputs[4] = inputs[1]
    with pytest.raises(TwoToneError, match="repeats an input power"):
        swept_intercept_dbm(inputs, fundamentals, products_)


@pytest.mark.parametrize("which", [0, 1, 2])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_swept_non_finite_fails(which, value):
    lists = [list(values) for values in sweep()]
    lists[which][2] = value
    with pytest.raises(TwoToneError, match="not finite"):
        swept_intercept_dbm(*lists)


def test_swept_swapped_lists_fail():
    # intercept_dbm refuses a product above its fundamental; the sweep
    # returns 2 mean(Pin) - IIP3, here -65 dBm
    inputs, fundamentals, products_ = sweep()
    with pytest.raises(TwoToneError, match="not below"):
        swept_intercept_dbm(inputs, products_, fundamentals)
