# ==============================================================================
# twotone.py  third-order intercept from two-tone transients
# ==============================================================================

import math

import numpy

from pufstacklna.tone import ToneError, tone_amplitude


class TwoToneError(ValueError):
    """Tones, powers or a waveform that cannot give an intercept."""


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def products(low, high):
    """The third-order products 2 low - high and 2 high - low."""
    if not (math.isfinite(low) and math.isfinite(high) and 0.0 < low < high):
        raise TwoToneError(f"tones {low!r} and {high!r} Hz must be finite, "
                           f"positive and in rising order")
    lower = 2.0 * low - high
    if not lower > 0.0:
        raise TwoToneError(f"tones {low:g} and {high:g} Hz are too far apart "
                           f"for a lower product")
    return lower, 2.0 * high - low


def output_dbm(amplitude, load_ohm=50.0):
    """Power in dBm of a sine of peak `amplitude` volts across the load."""
    if not (math.isfinite(amplitude) and amplitude > 0.0):
        raise TwoToneError(f"amplitude {amplitude!r} is not finite and "
                           f"positive")
    return 10.0 * math.log10(amplitude**2 / (2.0 * load_ohm) / 1e-3)


def tone_powers(t, y, low, high, t_start, load_ohm=50.0):
    """Output powers in dBm at both tones and both third-order products.

    The window is one period of the tone spacing from t_start, which holds
    a whole number of periods of every frequency asked for, so each
    component is read without leakage from the others.
    """
    lower, upper = products(low, high)
    spacing = high - low
    window = 1.0 / spacing
    powers = {}
    for name, frequency in (("lower_product", lower), ("low", low),
                            ("high", high), ("upper_product", upper)):
        periods = frequency * window
        if abs(periods - round(periods)) > 1e-6 * periods:
            raise TwoToneError(f"{frequency:g} Hz is not a whole multiple "
                               f"of the spacing {spacing:g} Hz")
        try:
            amplitude = tone_amplitude(t, y, frequency, t_start,
                                       int(round(periods)))
        except ToneError as failure:
            raise TwoToneError(str(failure)) from None
        powers[name] = output_dbm(amplitude, load_ohm)
    return powers


# ------------------------------------------------------------------------------
# Intercepts
# ------------------------------------------------------------------------------

def intercept_dbm(input_dbm, fundamental_dbm, product_dbm):
    """Input intercept from one power: Pin + (Pfund - P3) / 2."""
    for name, value in (("input", input_dbm), ("fundamental", fundamental_dbm),
                        ("product", product_dbm)):
        if not math.isfinite(value):
            raise TwoToneError(f"{name} power {value!r} dBm is not finite")
    if not product_dbm < fundamental_dbm:
        raise TwoToneError(f"product {product_dbm:g} dBm is not below the "
                           f"fundamental {fundamental_dbm:g} dBm")
    return input_dbm + 0.5 * (fundamental_dbm - product_dbm)


def two_tone_intercepts(powers, input_dbm):
    """Lower and upper intercepts and the worse (lower) of the two.

    The lower product 2 low - high sits next to the low tone, so it is
    referred to the low tone, and the upper to the high tone.
    """
    lower = intercept_dbm(input_dbm, powers["low"], powers["lower_product"])
    upper = intercept_dbm(input_dbm, powers["high"], powers["upper_product"])
    return lower, upper, min(lower, upper)


def swept_intercept_dbm(input_dbm, fundamental_dbm, product_dbm):
    """Intercept of a slope-1 and a slope-3 line fitted to a power sweep.

    Each line keeps its ideal slope and takes the mean offset of the points
    given, so only points well below compression belong in the sweep.
    """
    inputs = numpy.asarray(input_dbm, dtype=float)
    fundamentals = numpy.asarray(fundamental_dbm, dtype=float)
    products_ = numpy.asarray(product_dbm, dtype=float)
    if not (inputs.ndim == 1 and inputs.shape == fundamentals.shape
            == products_.shape and inputs.size >= 2):
        raise TwoToneError("a sweep needs equal lists of at least two powers")
    if not (numpy.all(numpy.isfinite(inputs))
            and numpy.all(numpy.isfinite(fundamentals))
            and numpy.all(numpy.isfinite(products_))):
        raise TwoToneError("a sweep holds a power that is not finite")
    if numpy.unique(inputs).size != inputs.size:
        raise TwoToneError("a sweep repeats an input power")
    if not numpy.all(products_ < fundamentals):
        raise TwoToneError("a sweep holds a product that is not below its "
                           "fundamental")
    gain = numpy.mean(fundamentals - inputs)
    offset = numpy.mean(products_ - 3.0 * inputs)
    return float(0.5 * (gain - offset))
