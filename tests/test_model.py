# ==============================================================================
# test_model.py  fits and card of the Verilog-A amplifier model
# ==============================================================================

import math

import numpy
import pytest

from pufstacklna.model import (FIT_TOLERANCE, IDLE_SECTION, NOISE_BASIS_NAMES,
                               OMEGA, SECTIONS, Admittance, ModelError,
                               admittance_matrix, check_held_out,
                               check_terminated, fit_admittance, fit_current, fit_noise,
                               gain_exponent, held_out_errors_db,
                               intercept_voltage,
                               model_noise_figure_db, model_s21,
                               noise_basis, noise_figure_db, read_card,
                               read_sparameters, sections_from_poles,
                               terminated_poles, write_card)
from pufstacklna.wrdata import WrdataError

G0 = 1 / 50

# Density of a 50 ohm resistor at 290 K, squared, V^2/Hz
RESISTOR_SQUARED = 4 * 1.380649e-23 * 290 * 50


def normalized(frequency):
    return 1j * numpy.asarray(frequency, dtype=float) / 1e9


# ------------------------------------------------------------------------------
# Admittance in sections
# ------------------------------------------------------------------------------

def test_admittance_closed_form():
    # at 2 GHz s = 2j, so (s + 3) / (s^2 + s + 4) = (3 + 2j) / 2j = 1 - 1.5j
    admittance = Admittance(0.01, 1e-12, [(3.0, 1.0, 4.0, 1.0)])
    assert complex(admittance(2e9)) == pytest.approx(
        1.01 + 1j * (-1.5 + 2 * math.pi * 2e9 * 1e-12), abs=1e-12)


def test_admittance_on_a_grid():
    sections = [(0.004, 0.004, 26.0, 2.0), (-0.01, 0.003, 148.0, 4.0)]
    admittance = Admittance(2e-3, 50e-15, sections)
    frequency = numpy.linspace(0.5e9, 15e9, 30)
    s = normalized(frequency)
    expected = 2e-3 + 2j * math.pi * frequency * 50e-15
    for b0, b1, a0, a1 in sections:
        expected = expected + (b1 * s + b0) / (s * s + a1 * s + a0)
    assert admittance(frequency) == pytest.approx(expected, rel=1e-12)


def test_parameters_are_padded():
    admittance = Admittance(1e-3, 2e-15, [(1.0, 2.0, 3.0, 4.0)])
    values = admittance.parameters("y21")
    assert len(values) == 2 + 4 * SECTIONS
    assert values["y21_d"] == 1e-3
    assert values["y21_c"] == 2e-15
    assert [values[f"y21_1_{name}"] for name in ("b0", "b1", "a0", "a1")] \
        == [1.0, 2.0, 3.0, 4.0]
    for index in range(2, SECTIONS + 1):
        assert tuple(values[f"y21_{index}_{name}"]
                     for name in ("b0", "b1", "a0", "a1")) == IDLE_SECTION


def section_response(section, frequency):
    return Admittance(0.0, 0.0, [section])(frequency)


def test_section_from_complex_pole():
    pole = OMEGA * complex(-1.0, 5.0)
    residue = OMEGA * complex(0.002, 0.001)
    sections = sections_from_poles([pole], [residue])
    assert len(sections) == 1
    frequency = numpy.linspace(0.5e9, 15e9, 30)
    s = 2j * math.pi * frequency
    expected = (residue / (s - pole)
                + residue.conjugate() / (s - pole.conjugate()))
    assert section_response(sections[0], frequency) == pytest.approx(
        expected, rel=1e-12)
    # a0 = |p|^2, a1 = -2 Re p in units of OMEGA
    assert sections[0][2:] == pytest.approx((26.0, 2.0))


def test_section_from_two_real_poles():
    poles = [complex(-2.0 * OMEGA, 0.0), -7.0 * OMEGA]
    residues = [0.003 * OMEGA, -0.001 * OMEGA]
    sections = sections_from_poles(poles, residues)
    assert len(sections) == 1
    frequency = numpy.linspace(0.5e9, 15e9, 30)
    s = 2j * math.pi * frequency
    expected = residues[0] / (s - poles[0]) + residues[1] / (s - poles[1])
    assert section_response(sections[0], frequency) == pytest.approx(
        expected, rel=1e-12)


def test_section_from_lone_real_pole():
    sections = sections_from_poles([-3.0 * OMEGA], [0.002 * OMEGA])
    assert len(sections) == 1
    frequency = numpy.linspace(0.5e9, 15e9, 30)
    s = 2j * math.pi * frequency
    assert section_response(sections[0], frequency) == pytest.approx(
        0.002 * OMEGA / (s + 3.0 * OMEGA), rel=1e-12)


def test_sections_from_mixed_poles():
    poles = [-2.0 * OMEGA, OMEGA * complex(-1.0, 5.0), -7.0 * OMEGA,
             -0.5 * OMEGA]
    residues = [0.003 * OMEGA, OMEGA * complex(0.002, 0.001),
                -0.001 * OMEGA, 0.004 * OMEGA]
    sections = sections_from_poles(poles, residues)
    assert len(sections) == 3
    frequency = numpy.linspace(0.5e9, 15e9, 30)
    s = 2j * math.pi * frequency
    expected = sum(residue / (s - pole) for pole, residue
                   in zip(poles, residues) if pole.imag == 0.0)
    expected = expected + residues[1].conjugate() / (s - poles[1].conjugate())
    expected = expected + residues[1] / (s - poles[1])
    assert Admittance(0.0, 0.0, sections)(frequency) == pytest.approx(
        expected, rel=1e-12)


# ------------------------------------------------------------------------------
# Vector fit
# ------------------------------------------------------------------------------

KNOWN = Admittance(2e-3, 50e-15, [(0.004, 0.004, 26.0, 2.0),
                                  (-0.01, 0.003, 148.0, 4.0),
                                  (0.002, 0.001, 4.5, 1.0)])
SAMPLES = numpy.linspace(0.1e9, 20e9, 200)


def test_fit_recovers_known_admittance():
    fitted = fit_admittance(SAMPLES, KNOWN(SAMPLES), "y11")
    assert len(fitted.sections) <= SECTIONS
    # between the samples as well as on them
    band = numpy.linspace(3.1e9, 10.6e9, 751)
    error = numpy.abs(fitted(band) - KNOWN(band)) / numpy.abs(KNOWN(band))
    assert numpy.max(error) <= FIT_TOLERANCE
    assert numpy.max(error) < 1e-6
    assert fitted.c == pytest.approx(50e-15, rel=1e-3)
    for _, _, a0, a1 in fitted.sections:
        assert a0 > 0 and a1 > 0


def test_fit_of_a_delay_misses():
    # 28 turns of phase over the fit range, more than 5 sections can follow
    delay = 0.02 * numpy.exp(-2j * math.pi * SAMPLES * 2e-9)
    with pytest.raises(ModelError, match="fit misses"):
        fit_admittance(SAMPLES, delay, "y21")


@pytest.mark.parametrize("low, high", [(1.6e9, 20e9), (0.1e9, 13.9e9),
                                       (4e9, 8e9)])
def test_fit_needs_the_fit_range(low, high):
    frequency = numpy.linspace(low, high, 200)
    with pytest.raises(ModelError, match="do not cover the fit range"):
        fit_admittance(frequency, KNOWN(frequency), "y11")


def test_fit_needs_enough_points():
    frequency = numpy.linspace(1e9, 15e9, 30)
    with pytest.raises(ModelError, match="too few points"):
        fit_admittance(frequency, KNOWN(frequency), "y11")


@pytest.mark.parametrize("where", ["value", "frequency"])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_fit_of_non_finite_fails(where, bad):
    frequency = SAMPLES.copy()
    values = KNOWN(SAMPLES)
    if where == "value":
        values[60] = bad
    else:
        frequency[60] = bad
    with pytest.raises(ModelError, match="y11: a value is not finite"):
        fit_admittance(frequency, values, "y11")


def test_fit_of_non_rising_frequency_fails():
    frequency = SAMPLES.copy()
    frequency[[60, 61]] = frequency[[61, 60]]
    with pytest.raises(ModelError, match="not rising"):
        fit_admittance(frequency, KNOWN(SAMPLES), "y11")
    frequency = SAMPLES.copy()
    frequency[61] = frequency[60]
    with pytest.raises(ModelError, match="not rising"):
        fit_admittance(frequency, KNOWN(SAMPLES), "y11")
    with pytest.raises(ModelError, match="not rising"):
        fit_admittance(SAMPLES[::-1], KNOWN(SAMPLES[::-1]), "y11")


def test_fit_of_mismatched_shapes_fails():
    with pytest.raises(ModelError, match="differ in shape"):
        fit_admittance(SAMPLES, KNOWN(SAMPLES)[:-1], "y11")
    with pytest.raises(ModelError, match="differ in shape"):
        fit_admittance(SAMPLES.reshape(2, 100),
                       KNOWN(SAMPLES).reshape(2, 100), "y11")


# ------------------------------------------------------------------------------
# Closed by the port
# ------------------------------------------------------------------------------

def series_rlc(resistance, inductance, capacitance):
    """1 / (R + sL + 1/(sC)) as a section in units of OMEGA."""
    return (0.0, 1 / (OMEGA * inductance), 1 / (OMEGA**2 * inductance
                                                * capacitance),
            resistance / (OMEGA * inductance))


def test_series_rlc_section():
    section = series_rlc(10.0, 1e-9, 0.5e-12)
    frequency = numpy.array([2e9, 7.1e9, 12e9])
    s = 2j * math.pi * frequency
    assert section_response(section, frequency) == pytest.approx(
        1 / (10.0 + s * 1e-9 + 1 / (s * 0.5e-12)), rel=1e-12)


def test_terminated_pole_of_conductance_and_capacitance():
    # 1 + R (G + s C OMEGA) = 0
    admittance = Admittance(G0, 1e-12, [])
    poles = terminated_poles(admittance)
    assert poles == pytest.approx([-2 / (50 * 1e-12 * OMEGA)])
    assert poles[0] == pytest.approx(-6.3662, abs=1e-4)


def test_terminated_poles_of_one_section():
    # 1 + R b1 s / (s^2 + a1 s + a0) = 0 gives s^2 + (a1 + R b1) s + a0
    admittance = Admittance(0.0, 0.0, [(0.0, 0.01, 25.0, 1.0)])
    poles = sorted(terminated_poles(admittance), key=lambda root: root.imag)
    expected = sorted(numpy.roots([1.0, 1.5, 25.0]), key=lambda r: r.imag)
    assert poles == pytest.approx(expected)


def test_passive_admittance_is_stable():
    admittance = Admittance(5e-3, 80e-15, [series_rlc(10.0, 1e-9, 0.5e-12),
                                           series_rlc(30.0, 0.4e-9,
                                                      0.2e-12)])
    assert all(root.real < 0 for root in terminated_poles(admittance))
    check_terminated(admittance, "y11")
    check_terminated(admittance, "y11", port_ohm=1e3)


def test_negative_conductance_is_unstable():
    # 1 + 50 Y(0) = -0.5, so a real root crosses to the right half plane
    admittance = Admittance(-0.03, 80e-15, [series_rlc(10.0, 1e-9, 0.5e-12)])
    assert max(root.real for root in terminated_poles(admittance)) > 0
    with pytest.raises(ModelError, match="y22: closed by 50 ohm it has a pole"):
        check_terminated(admittance, "y22")
    # closed by 20 ohm, 1 + 20 Y(0) = 0.4 and it is stable again
    check_terminated(admittance, "y22", port_ohm=20.0)


def test_negative_capacitance_is_unstable():
    # 1 + R (G + s C OMEGA) has its root at +2 / (R |C| OMEGA)
    admittance = Admittance(G0, -1e-12, [])
    assert terminated_poles(admittance) == pytest.approx([6.3662], abs=1e-4)
    with pytest.raises(ModelError, match="pole at 6.37"):
        check_terminated(admittance, "y11")


def test_fitted_admittance_closed_by_port():
    fitted = fit_admittance(SAMPLES, KNOWN(SAMPLES), "y11")
    expected = terminated_poles(KNOWN)
    poles = terminated_poles(fitted)
    for root in expected:
        assert numpy.min(numpy.abs(poles - root)) < 1e-6
    check_terminated(fitted, "y11")



def test_port_fit_keeps_a_stable_port():
    fitted = fit_admittance(SAMPLES, KNOWN(SAMPLES), "y11", terminated=True)
    assert fitted.c == pytest.approx(50e-15, rel=1e-3)


def test_port_fit_of_an_active_port_fails():
    # -40 mS with 0.3 pF: closed by 50 ohm it grows at 1 / (50 x 0.3 pF)
    active = Admittance(-0.04, 0.3e-12, list(KNOWN.sections))
    assert fit_admittance(SAMPLES, active(SAMPLES), "y21").d < 0
    with pytest.raises(ModelError, match="y11"):
        fit_admittance(SAMPLES, active(SAMPLES), "y11", terminated=True)

# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

def test_read_sparameters(tmp_path):
    path = tmp_path / "sparameters.dat"
    path.write_text(
        " frequency s11r s11i s21r s21i s12r s12i s22r s22i\n"
        " 1e9 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8\n"
        " 2e9 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.7 -0.8\n")
    frequency, s = read_sparameters(path)
    assert list(frequency) == [1e9, 2e9]
    assert s.shape == (2, 2, 2)
    assert s[0, 0, 0] == 0.1 + 0.2j
    assert s[0, 1, 0] == 0.3 + 0.4j
    assert s[0, 0, 1] == 0.5 + 0.6j
    assert s[0, 1, 1] == 0.7 + 0.8j
    assert s[1, 1, 0] == -0.3 - 0.4j


def test_read_sparameters_missing_column(tmp_path):
    path = tmp_path / "sparameters.dat"
    path.write_text(" frequency s11r s11i s21r s21i s12r s12i s22r\n"
                    " 1e9 0.1 0.2 0.3 0.4 0.5 0.6 0.7\n")
    with pytest.raises(WrdataError, match="no column 's22i'"):
        read_sparameters(path)
    with pytest.raises(WrdataError, match="cannot read"):
        read_sparameters(tmp_path / "absent.dat")


def test_series_resistor_admittance():
    # 50 ohm in series between 50 ohm ports: S11 = 1/3, S21 = 2/3
    s = numpy.array([[[1 / 3, 2 / 3], [2 / 3, 1 / 3]]] * 2)
    y = admittance_matrix(s)
    assert y.shape == (2, 2, 2)
    assert y[1] == pytest.approx(numpy.array([[G0, -G0], [-G0, G0]]))


def test_matched_attenuator_admittance():
    # S21 = 0.5: Y11 = (1 + k^2) / (1 - k^2) / R, Y21 = -2k / (1 - k^2) / R
    s = numpy.array([[[0.0, 0.5], [0.5, 0.0]]])
    y = admittance_matrix(s)[0]
    assert y[0, 0] == pytest.approx(1 / 30)
    assert y[1, 1] == pytest.approx(1 / 30)
    assert y[1, 0] == pytest.approx(-1 / 37.5)
    assert y[0, 1] == pytest.approx(-1 / 37.5)


def test_unilateral_admittance_keeps_direction():
    # matched, S21 = 25 g, S12 = 0: Y21 = -g, Y12 = 0
    s = numpy.array([[[0.0, 0.0], [25 * 0.2, 0.0]]])
    y = admittance_matrix(s)[0]
    assert y == pytest.approx(numpy.array([[G0, 0.0], [-0.2, G0]]))
    assert admittance_matrix(s, port_ohm=100)[0, 0, 0] == pytest.approx(0.01)


def test_model_s21_matched():
    g = 0.2
    matched = Admittance(G0, 0.0)
    s21 = model_s21(matched, Admittance(-g, 0.0), matched, 6e9)
    assert complex(s21) == pytest.approx(25 * g)
    s21 = model_s21(matched, Admittance(g, 0.0), matched, 6e9)
    assert complex(s21) == pytest.approx(-25 * g)


def test_model_s21_against_the_matrix():
    # S = (I - R Y)(I + R Y)^-1 with Y12 = 0
    y11 = Admittance(5e-3, 80e-15, [series_rlc(10.0, 1e-9, 0.5e-12)])
    y21 = Admittance(-0.1, -5e-15, [(0.004, 0.004, 26.0, 2.0)])
    y22 = Admittance(12e-3, 120e-15, [])
    frequency = numpy.linspace(3.1e9, 10.6e9, 16)
    for index, f in enumerate(frequency):
        y = numpy.array([[y11(f), 0.0], [y21(f), y22(f)]]) * 50
        s = (numpy.eye(2) - y) @ numpy.linalg.inv(numpy.eye(2) + y)
        assert complex(model_s21(y11, y21, y22, f)) == pytest.approx(
            s[1, 0], rel=1e-12)
        assert model_s21(y11, y21, y22, frequency)[index] == pytest.approx(
            s[1, 0], rel=1e-12)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

NOISE_FREQUENCY = numpy.linspace(2e9, 12e9, 51)
WEIGHTS = {"noise_flat": 4e-19, "noise_rising": 2e-21, "noise_falling": 1e-18}


def known_density(frequency=NOISE_FREQUENCY):
    weights = numpy.array([WEIGHTS[name] for name in NOISE_BASIS_NAMES])
    return numpy.sqrt(noise_basis(frequency) @ weights)


def test_noise_basis_shapes():
    assert noise_basis([2e9, 4e9]) == pytest.approx(
        numpy.array([[1.0, 4.0, 0.25], [1.0, 16.0, 1 / 16]]))


def test_noise_figure_of_a_resistor():
    assert noise_figure_db(RESISTOR_SQUARED) == pytest.approx(3.0103,
                                                              abs=1e-4)
    assert noise_figure_db(3 * RESISTOR_SQUARED) == pytest.approx(6.0206,
                                                                  abs=1e-4)
    assert noise_figure_db(RESISTOR_SQUARED, source_ohm=100) == \
        pytest.approx(10 * math.log10(1.5), abs=1e-4)


def test_fit_noise_recovers_weights():
    weights = fit_noise(NOISE_FREQUENCY, known_density())
    assert list(weights) == list(NOISE_BASIS_NAMES)
    for name in NOISE_BASIS_NAMES:
        assert weights[name] == pytest.approx(WEIGHTS[name], rel=1e-6)
    figure = model_noise_figure_db(weights, NOISE_FREQUENCY)
    assert figure == pytest.approx(noise_figure_db(known_density()**2),
                                   abs=1e-6)


def test_fit_noise_of_one_shape():
    density = numpy.full(NOISE_FREQUENCY.shape, math.sqrt(RESISTOR_SQUARED))
    weights = fit_noise(NOISE_FREQUENCY, density)
    assert weights["noise_flat"] == pytest.approx(RESISTOR_SQUARED, rel=1e-6)
    assert weights["noise_rising"] == pytest.approx(0.0, abs=1e-30)
    assert weights["noise_falling"] == pytest.approx(0.0, abs=1e-30)
    assert model_noise_figure_db(weights, [6e9]) == pytest.approx(3.0103,
                                                                  abs=1e-4)


def test_fit_noise_of_a_peak_misses():
    density = numpy.sqrt(RESISTOR_SQUARED * (1 + 3 * numpy.exp(
        -((NOISE_FREQUENCY - 6e9) / 0.3e9)**2)))
    with pytest.raises(ModelError, match="noise fit misses"):
        fit_noise(NOISE_FREQUENCY, density)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1e-9])
def test_fit_noise_bad_density_fails(value):
    density = known_density()
    density[20] = value
    with pytest.raises(ModelError, match="not finite and positive"):
        fit_noise(NOISE_FREQUENCY, density)


@pytest.mark.parametrize("value", [math.nan, 0.0, -6e9])
def test_fit_noise_bad_frequency_fails(value):
    frequency = NOISE_FREQUENCY.copy()
    frequency[20] = value
    with pytest.raises(ModelError, match="not finite and positive"):
        fit_noise(frequency, known_density())


def test_fit_noise_needs_three_equal_points():
    with pytest.raises(ModelError, match="at least 3 points"):
        fit_noise(NOISE_FREQUENCY[:2], known_density()[:2])
    with pytest.raises(ModelError, match="at least 3 points"):
        fit_noise(NOISE_FREQUENCY, known_density()[:-1])


# ------------------------------------------------------------------------------
# Core current and gain against code
# ------------------------------------------------------------------------------

CODES = range(16)


def line(zero=8e-3, step=0.2e-3, kink=0.0):
    """Straight line in the code, bending up by `kink` per code above 10."""
    return [(code, zero + step * code + kink * max(0, code - 10))
            for code in CODES]


def test_fit_current_straight_line():
    fitted = fit_current(line())
    assert list(fitted) == ["current_zero", "current_step"]
    assert fitted["current_zero"] == pytest.approx(8e-3, rel=1e-9)
    assert fitted["current_step"] == pytest.approx(0.2e-3, rel=1e-9)
    fitted = fit_current(line()[::-1])
    assert fitted["current_step"] == pytest.approx(0.2e-3, rel=1e-9)
    fitted = fit_current([(3, 2.5e-3), (9, 5.5e-3)])
    assert fitted == pytest.approx({"current_zero": 1e-3,
                                    "current_step": 0.5e-3})


def test_fit_current_small_kink_passes():
    # departs 0.53 of the 2% tolerance
    fitted = fit_current(line(kink=0.05e-3))
    assert fitted["current_step"] > 0.2e-3


def test_fit_current_kink_fails():
    # departs 2.1 times the 2% tolerance
    with pytest.raises(ModelError, match="departs .* from a straight line"):
        fit_current(line(kink=0.2e-3))


def test_fit_current_repeated_code_fails():
    readings = line() + [(5, 9e-3)]
    with pytest.raises(ModelError, match="distinct codes"):
        fit_current(readings)
    with pytest.raises(ModelError, match="distinct codes"):
        fit_current([(5, 9e-3)])
    with pytest.raises(ModelError, match="distinct codes"):
        fit_current([])


@pytest.mark.parametrize("readings", [
    line(zero=11e-3, step=-0.2e-3),
    line(zero=11e-3, step=-0.2e-3)[::-1],
    [(code, 4e-3) for code in range(0, 16, 3)],
    [(code, -1e-3 + 0.5e-3 * code) for code in range(4, 16)],
])
def test_fit_current_not_rising_fails(readings):
    with pytest.raises(ModelError, match="does not rise"):
        fit_current(readings)


def test_fit_current_flat_line_fails():
    # polyfit gives a step of +1.9e-19 A per code here
    with pytest.raises(ModelError, match="does not rise"):
        fit_current([(code, 4e-3) for code in CODES])


@pytest.mark.parametrize("value", [0.0, -9e-3, math.nan, math.inf])
def test_fit_current_bad_current_fails(value):
    readings = line()
    readings[7] = (7, value)
    with pytest.raises(ModelError, match="not finite and positive"):
        fit_current(readings)


def test_gain_exponent_known_answers():
    assert gain_exponent(1e-3, 4.0, 2e-3, 4.0 * 2**0.5) == pytest.approx(0.5)
    assert gain_exponent(1e-3, 4.0, 2e-3, 8.0) == pytest.approx(1.0)
    assert gain_exponent(1e-3, 4.0, 4e-3, 2.0) == pytest.approx(-0.5)
    # magnitudes of complex S21
    assert gain_exponent(1e-3, -3 + 4j, 2e-3, 5j * 2**0.5) == \
        pytest.approx(0.5)


@pytest.mark.parametrize("low, high", [(2e-3, 2e-3), (2e-3, 1e-3)])
def test_gain_exponent_needs_rising_current(low, high):
    with pytest.raises(ModelError, match="is not above"):
        gain_exponent(low, 4.0, high, 4.0 * 2**0.5)


@pytest.mark.parametrize("values", [
    (0.0, 4.0, 2e-3, 5.0), (-1e-3, 4.0, 2e-3, 5.0), (1e-3, 4.0, -2e-3, 5.0),
    (1e-3, 0.0, 2e-3, 5.0), (1e-3, 4.0, 2e-3, 0.0),
    (1e-3, math.nan, 2e-3, 5.0), (math.inf, 4.0, 2e-3, 5.0)])
def test_gain_exponent_bad_values_fail(values):
    with pytest.raises(ModelError, match="finite, positive"):
        gain_exponent(*values)


# ------------------------------------------------------------------------------
# Held-out codes
# ------------------------------------------------------------------------------

def test_held_out_codes_apart_from_fit_codes():
    check_held_out((4, 12), [8, 0, 15])
    check_held_out((4, 12), [7, 0, 15])


@pytest.mark.parametrize("fit_codes", [[4, 0, 15], [12, 0, 15], [8, 4, 15]])
def test_held_out_code_that_is_fitted_fails(fit_codes):
    with pytest.raises(ModelError, match="both fitted and held out"):
        check_held_out((4, 12), fit_codes)


@pytest.mark.parametrize("held_out, fit_codes, words", [
    ((), [8], "no held-out"),
    ((4, 4), [8], "given twice"),
    ((16,), [8], "not a trim code"),
    ((4.0,), [8], "not a trim code"),
    ((True,), [8], "not a trim code"),
    ((4,), [-1], "not a trim code")])
def test_bad_held_out_codes_fail(held_out, fit_codes, words):
    with pytest.raises(ModelError, match=words):
        check_held_out(held_out, fit_codes)


def test_held_out_errors_known_answer():
    # factor 2 in |S21| is 6.02 dB, a tenth low is 0.915 dB
    errors, code, worst = held_out_errors_db({4: 3.0, 12: 5.0},
                                             {4: 6.0, 12: 4.5})
    assert errors[4] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert errors[12] == pytest.approx(-20 * math.log10(0.9), abs=1e-9)
    assert (code, worst) == (4, errors[4])


@pytest.mark.parametrize("model_4, model_12, code, worst", [
    (3.0 * 10 ** (0.3 / 20), 5.0 * 10 ** (-0.7 / 20), 12, 0.7),
    (3.0 * 10 ** (-0.7 / 20), 5.0 * 10 ** (0.3 / 20), 4, 0.7)])
def test_held_out_worst_in_both_orders(model_4, model_12, code, worst):
    errors, found, largest = held_out_errors_db({4: 3.0, 12: 5.0},
                                                {4: model_4, 12: model_12})
    assert found == code
    assert largest == pytest.approx(worst, abs=1e-9)
    assert sorted(errors.values()) == pytest.approx([0.3, 0.7], abs=1e-9)


def test_held_out_errors_of_complex_s21():
    errors, _, worst = held_out_errors_db({4: -3 + 4j}, {4: 10j})
    assert worst == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("transistors, modelled, words", [
    ({}, {}, "no held-out"),
    ({4: 3.0, 12: 5.0}, {4: 3.0}, "codes differ"),
    ({4: 3.0}, {12: 3.0}, "codes differ"),
    ({4: 3.0}, {4: 0.0}, "finite and positive"),
    ({4: math.nan}, {4: 3.0}, "finite and positive"),
    ({4: 3.0}, {4: math.inf}, "finite and positive")])
def test_bad_held_out_values_fail(transistors, modelled, words):
    with pytest.raises(ModelError, match=words):
        held_out_errors_db(transistors, modelled)


# ------------------------------------------------------------------------------
# Cubic term
# ------------------------------------------------------------------------------

EMF_0DBM = math.sqrt(8 * 50 * 1e-3)


def test_intercept_voltage_matched():
    assert EMF_0DBM == pytest.approx(0.632456, abs=1e-6)
    matched = Admittance(G0, 0.0)
    assert intercept_voltage(0.0, matched, 6e9) == pytest.approx(
        EMF_0DBM / 2, rel=1e-12)
    assert intercept_voltage(10 * math.log10(2), matched, 6e9) == \
        pytest.approx(EMF_0DBM / 2 * 2**0.5, rel=1e-12)
    assert intercept_voltage(-10 * math.log10(2), matched, 6e9) == \
        pytest.approx(EMF_0DBM / 2 / 2**0.5, rel=1e-12)


def test_intercept_voltage_divider():
    # open input takes the whole EMF, 3/50 S takes a quarter
    assert intercept_voltage(0.0, Admittance(0.0, 0.0), 6e9) == \
        pytest.approx(EMF_0DBM, rel=1e-12)
    assert intercept_voltage(0.0, Admittance(3 * G0, 0.0), 6e9) == \
        pytest.approx(EMF_0DBM / 4, rel=1e-12)
    # |1 + 50 (1 + j) / 50| = sqrt 5, with the capacitance at 6 GHz
    capacitance = G0 / (2 * math.pi * 6e9)
    assert intercept_voltage(0.0, Admittance(G0, capacitance), 6e9) == \
        pytest.approx(EMF_0DBM / math.sqrt(5), rel=1e-12)


@pytest.mark.parametrize("iip3", [math.nan, math.inf, -math.inf])
def test_intercept_voltage_non_finite_fails(iip3):
    with pytest.raises(ModelError, match="not finite"):
        intercept_voltage(iip3, Admittance(G0, 0.0), 6e9)


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def card_parameters():
    parameters = Admittance(2e-3, 50e-15, [(0.004, 0.004, 26.0, 2.0)]) \
        .parameters("y11")
    parameters.update({"current_zero": 8e-3, "current_step": 0.2e-3,
                       "gain_exponent": 0.5, "intercept_voltage": 0.1234567,
                       "noise_rising": 2e-21, "noise_flat": -1.5e-30})
    return parameters


def test_card_round_trip(tmp_path):
    path = tmp_path / "lna_model.inc"
    parameters = card_parameters()
    write_card(path, parameters)
    lines = path.read_text().splitlines()
    assert lines[0] == ".model lna_model lna"
    assert len(lines) == 1 + len(parameters)
    assert lines[1].startswith("+ y11_d ")
    read = read_card(path)
    assert list(read) == list(parameters)
    for name, value in parameters.items():
        assert read[name] == pytest.approx(value, rel=1e-10, abs=0.0)


def test_card_of_another_name(tmp_path):
    path = tmp_path / "other.inc"
    write_card(path, {"gain_exponent": 0.5}, name="lna_fast")
    assert path.read_text().startswith(".model lna_fast lna\n")
    assert read_card(path) == {"gain_exponent": 0.5}


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_write_card_non_finite_fails(tmp_path, value):
    parameters = card_parameters()
    parameters["gain_exponent"] = value
    path = tmp_path / "lna_model.inc"
    with pytest.raises(ModelError, match="parameter gain_exponent"):
        write_card(path, parameters)
    assert not path.exists()


GOOD_LINES = ["+ current_zero       = 8.0000000000e-03",
              "+ current_step       = 2.0000000000e-04"]


@pytest.mark.parametrize("text, words", [
    ("", "not a model card of lna"),
    ("\n".join(GOOD_LINES), "not a model card of lna"),
    ("\n".join([".model lna_model bsim4"] + GOOD_LINES), "not a model card"),
    ("\n".join([".model lna_model lna extra"] + GOOD_LINES),
     "not a model card"),
    ("\n".join([".model lna_model lna", "+ current_zero 8e-3"]),
     "unreadable line"),
    ("\n".join([".model lna_model lna", "current_zero = 8e-3"]),
     "unreadable line"),
    ("\n".join([".model lna_model lna", "+ current_zero = 8e-3 A"]),
     "unreadable line"),
    ("\n".join([".model lna_model lna", "+ current_zero = eight"]),
     "unreadable value"),
    ("\n".join([".model lna_model lna", "+ current_zero = nan"]),
     "bad or repeated current_zero"),
    ("\n".join([".model lna_model lna"] + GOOD_LINES
               + ["+ current_zero = 9e-3"]),
     "bad or repeated current_zero"),
])
def test_read_bad_card_fails(tmp_path, text, words):
    path = tmp_path / "lna_model.inc"
    path.write_text(text)
    with pytest.raises(ModelError, match=words):
        read_card(path)


def test_read_good_lines(tmp_path):
    path = tmp_path / "lna_model.inc"
    path.write_text("\n".join([".model lna_model lna"] + GOOD_LINES) + "\n")
    assert read_card(path) == {"current_zero": 8e-3, "current_step": 2e-4}


def test_card_writes_whole_numbers_exactly(tmp_path):
    # 1.5000000000e+01 reads back in ngspice as 15 + 1.8e-15, past the
    # model's bound of 15 on code
    path = tmp_path / "card.inc"
    write_card(path, {"code": 15.0, "intercept_voltage": 0.123456789012345})
    lines = path.read_text().splitlines()
    assert lines[1].split() == ["+", "code", "=", "15.0"]
    assert read_card(path)["intercept_voltage"] == 0.123456789012345
