# ==============================================================================
# tone.py  tone gain and supply power from transients
# ==============================================================================

import argparse
import math
import numbers
import sys

import numpy

from pufstacklna.wrdata import WrdataError, column, in_run_folder, read_wrdata

POINTS_PER_PERIOD = 256

# The window may end this share of a period past the last time point, which
# covers the rounding of times printed with eight digits.
END_TOLERANCE = 1e-6


class ToneError(ValueError):
    """A waveform or window that cannot give a tone measurement."""


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def _waveform(t, y):
    t = numpy.asarray(t, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ToneError("time and value must be equal 1-D arrays of at "
                        "least 2 points")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(y))):
        raise ToneError("waveform holds a value that is not finite")
    if numpy.any(numpy.diff(t) < 0.0):
        raise ToneError("time is not increasing")
    return t, y


def _window(t, freq, t_start, periods):
    if not (isinstance(freq, numbers.Real) and math.isfinite(freq)
            and freq > 0.0):
        raise ToneError(f"frequency {freq!r} is not finite and positive")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral):
        raise ToneError(f"periods {periods!r} is not a whole number")
    if periods < 1:
        raise ToneError(f"periods {periods} is less than 1")
    if not (isinstance(t_start, numbers.Real) and math.isfinite(t_start)):
        raise ToneError(f"window start {t_start!r} is not finite")
    period = 1.0 / freq
    t_stop = t_start + periods * period
    slack = END_TOLERANCE * period
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ToneError(f"window {t_start:g} to {t_stop:g} s runs past the "
                        f"data ({t[0]:g} to {t[-1]:g} s)")
    return period, t_stop


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def tone_amplitude(t, y, freq, t_start, periods):
    """Peak amplitude of the component of y at freq.

    The window holds exactly `periods` whole periods from t_start. The
    waveform is interpolated linearly onto a uniform grid of 256 points per
    period (transient time steps are not uniform) and correlated with
    exp(-j 2 pi freq t), so DC and harmonics of freq drop out.
    """
    t, y = _waveform(t, y)
    period, _ = _window(t, freq, t_start, periods)
    count = periods * POINTS_PER_PERIOD
    grid = t_start + numpy.arange(count) * (period / POINTS_PER_PERIOD)
    samples = numpy.interp(grid, t, y)
    phasor = numpy.exp(-2j * numpy.pi * freq * grid)
    return float(2.0 * abs(numpy.sum(samples * phasor)) / count)


def mean_over_periods(t, y, freq, t_start, periods):
    """Mean of y over `periods` whole periods of freq from t_start.

    The integral is exact for the piecewise-linear waveform.
    """
    t, y = _waveform(t, y)
    _, t_stop = _window(t, freq, t_start, periods)
    inside = (t > t_start) & (t < t_stop)
    times = numpy.concatenate(([t_start], t[inside], [t_stop]))
    values = numpy.interp(times, t, y)
    area = numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times))
    return float(area / (t_stop - t_start))


def gain_db(vout_amplitude, available_input_dbm, load_ohm=50.0):
    """Power gain in dB: (A^2 / 2R) over the available input power."""
    if not (math.isfinite(vout_amplitude) and vout_amplitude > 0.0):
        raise ToneError(f"output amplitude {vout_amplitude!r} is not "
                        f"finite and positive")
    if not math.isfinite(available_input_dbm):
        raise ToneError(f"input power {available_input_dbm!r} dBm is not "
                        f"finite")
    if not load_ohm > 0.0:
        raise ToneError(f"load {load_ohm!r} ohm is not positive")
    output_w = vout_amplitude**2 / (2.0 * load_ohm)
    available_w = 1e-3 * 10.0 ** (available_input_dbm / 10.0)
    return 10.0 * math.log10(output_w / available_w)


def supply_power_w(t, current, vdd, freq, t_start, periods):
    """Supply power from ngspice's branch current of the supply source.

    ngspice counts a source's current positive from its plus node through
    the source, so a supply that delivers power has a negative mean
    current. A positive or zero mean means the wrong vector or a dead
    circuit, and raises ToneError.
    """
    mean = mean_over_periods(t, current, freq, t_start, periods)
    if not mean < 0.0:
        raise ToneError(f"mean supply current {mean:g} A is not negative, "
                        f"so the supply delivers no power")
    return vdd * abs(mean)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.tone",
        description="Gain at one tone and supply power, from an ngspice "
                    "wrdata file of a transient.")
    parser.add_argument("file", help="wrdata file, relative to "
                                     "$SIGNOFF_DIR when that is set")
    parser.add_argument("--freq", type=float, required=True,
                        help="tone frequency in Hz")
    parser.add_argument("--start", type=float, required=True,
                        help="window start in s")
    parser.add_argument("--periods", type=int, required=True,
                        help="whole periods in the window")
    parser.add_argument("--out", required=True,
                        help="output voltage vector, as v(rfout)")
    parser.add_argument("--supply-current",
                        help="branch current of the supply source, as "
                             "i(vsup); negative while it delivers power")
    parser.add_argument("--vdd", type=float,
                        help="supply voltage in V")
    parser.add_argument("--input-dbm", type=float, required=True,
                        help="available input power in dBm")
    parser.add_argument("--load-ohm", type=float, default=50.0,
                        help="output load in ohm (default 50)")
    parser.add_argument("--prefix", default="",
                        help="prefix of the printed figure names")
    parser.add_argument("--figures", choices=("both", "gain", "power"),
                        default="both", help="which figures to print")
    arguments = parser.parse_args(argv)

    path = in_run_folder(arguments.file)

    try:
        data = read_wrdata(path)
        time = column(data, "time", path)
        output = column(data, arguments.out, path)
        amplitude = tone_amplitude(time, output, arguments.freq,
                                   arguments.start, arguments.periods)
        gain = gain_db(amplitude, arguments.input_dbm, arguments.load_ohm)
        power = None
        if arguments.figures in ("both", "power"):
            if arguments.supply_current is None or arguments.vdd is None:
                raise ToneError("supply power needs --supply-current and "
                                "--vdd")
            current = column(data, arguments.supply_current, path)
            power = supply_power_w(time, current, arguments.vdd,
                                   arguments.freq, arguments.start,
                                   arguments.periods)
    except (ToneError, WrdataError) as failure:
        print(f"tone: {failure}", file=sys.stderr)
        return 2

    if arguments.figures in ("both", "gain"):
        print(f"{arguments.prefix}gain_db = {gain:.4f}")
    if arguments.figures in ("both", "power"):
        print(f"{arguments.prefix}power_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
