# ==============================================================================
# wake.py  wake-up time from a tone's envelope after EN
# ==============================================================================

import argparse
import math
import sys

import numpy

from pufstacklna.tone import ToneError, tone_amplitude
from pufstacklna.wrdata import WrdataError, column, in_run_folder, read_wrdata

WINDOW_DB = 1.0
SETTLED_PERIODS = 12
# The last quarter of the record after the edge must hold within this of
# the settled tone, or the run was too short to settle.
STEADY_DB = 0.2


# ------------------------------------------------------------------------------
# Envelope
# ------------------------------------------------------------------------------

def envelope(t, y, freq, t_edge):
    """Tone amplitude over each whole period from t_edge to the data's end.

    Returns the start times of the periods and their amplitudes.
    """
    if not (math.isfinite(t_edge) and t[0] <= t_edge < t[-1]):
        raise ToneError(f"edge {t_edge:g} s lies outside the data "
                        f"({t[0]:g} to {t[-1]:g} s)")
    period = 1.0 / freq
    count = int(math.floor((t[-1] - t_edge) / period * (1 + 1e-9)))
    if count < 2 * SETTLED_PERIODS:
        raise ToneError(f"{count} whole periods after the edge, fewer than "
                        f"{2 * SETTLED_PERIODS}")
    starts = t_edge + numpy.arange(count) * period
    amplitudes = numpy.array([tone_amplitude(t, y, freq, start, 1)
                              for start in starts])
    return starts, amplitudes


def wake_up(t, y, freq, t_edge, window_db=WINDOW_DB):
    """Wake-up time, deepest dip and settled amplitude after an EN edge.

    The settled amplitude is the tone over the last SETTLED_PERIODS whole
    periods. The wake-up time runs from the edge to the end of the last
    period whose amplitude lies more than window_db from it, above or
    below; the dip is the lowest period against it, in dB. A run that
    strays more than STEADY_DB from the settled tone in the last quarter of
    the record has not settled, and raises ToneError.
    """
    t = numpy.asarray(t, dtype=float)
    y = numpy.asarray(y, dtype=float)
    starts, amplitudes = envelope(t, y, freq, t_edge)
    period = 1.0 / freq
    settled_start = starts[-SETTLED_PERIODS]
    settled = tone_amplitude(t, y, freq, settled_start, SETTLED_PERIODS)
    if not settled > 0.0:
        raise ToneError("no tone at the end of the run")
    level_db = 20.0 * numpy.log10(numpy.maximum(amplitudes, 1e-30) / settled)
    last_quarter = level_db[(3 * len(starts)) // 4:]
    if numpy.max(numpy.abs(last_quarter)) > STEADY_DB:
        raise ToneError(f"the tone is still "
                        f"{last_quarter[numpy.argmax(numpy.abs(last_quarter))]:+.2f} "
                        f"dB off in the last quarter of the record")
    outside = numpy.nonzero(numpy.abs(level_db) > window_db)[0]
    wake = 0.0 if not outside.size else starts[outside[-1]] + period - t_edge
    return wake, float(numpy.min(level_db)), settled


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_run(text, mark="EDGE"):
    """NAME=FILE@TIME, with the time of the run's edge in s."""
    form = f"NAME=FILE@{mark}"
    try:
        name, rest = text.split("=", 1)
        path, edge = rest.rsplit("@", 1)
        edge = float(edge)
    except ValueError:
        raise argparse.ArgumentTypeError(
            f"run {text!r} is not {form}") from None
    if not name.isidentifier() or not path or not math.isfinite(edge):
        raise argparse.ArgumentTypeError(f"run {text!r} is not {form}")
    return name, path, edge


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.wake",
        description="Wake-up time of a tone's gain after an EN edge, from "
                    "ngspice wrdata files.")
    parser.add_argument("runs", nargs="+", type=parse_run,
                        help="NAME=FILE@EDGE: a wrdata file, relative to "
                             "$SIGNOFF_DIR when that is set, and the time of "
                             "EN's rising edge in s")
    parser.add_argument("--freq", type=float, required=True,
                        help="tone frequency in Hz")
    parser.add_argument("--out", required=True,
                        help="output voltage vector, as v(rfout)")
    parser.add_argument("--worst", default="",
                        help="comma-separated run names whose longest "
                             "wake-up and deepest dip are printed as "
                             "wake_ns and dip_db")
    arguments = parser.parse_args(argv)

    names = [name for name, _, _ in arguments.runs]
    worst = [name for name in arguments.worst.split(",") if name]
    unknown = [name for name in worst if name not in names]
    if len(set(names)) != len(names) or unknown:
        print(f"wake: repeated run names or unknown --worst {unknown}",
              file=sys.stderr)
        return 2

    figures = {}
    try:
        for name, path, edge in arguments.runs:
            path = in_run_folder(path)
            data = read_wrdata(path)
            wake, dip, _ = wake_up(column(data, "time", path),
                                   column(data, arguments.out, path),
                                   arguments.freq, edge)
            figures[name] = (wake, dip)
    except (ToneError, WrdataError) as failure:
        print(f"wake: {failure}", file=sys.stderr)
        return 2

    for name, (wake, dip) in figures.items():
        print(f"wake_{name}_ns = {wake * 1e9:.2f}")
        print(f"dip_{name}_db = {dip:.2f}")
    if worst:
        print(f"wake_ns = {max(figures[name][0] for name in worst) * 1e9:.2f}")
        print(f"dip_db = {min(figures[name][1] for name in worst):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
