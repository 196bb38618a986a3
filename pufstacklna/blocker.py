# ==============================================================================
# blocker.py  gain recovery after a blocker tone
# ==============================================================================

import argparse
import math
import sys

import numpy

from pufstacklna.tone import ToneError, tone_amplitude
from pufstacklna import wake
from pufstacklna.wake import envelope
from pufstacklna.wrdata import WrdataError, column, in_run_folder, read_wrdata

WINDOW_DB = 1.0
# The record must hold the tone within the window for this many whole
# periods after the last one outside it, or the run has not recovered.
HELD_PERIODS = 60


# ------------------------------------------------------------------------------
# Recovery
# ------------------------------------------------------------------------------

def reference_amplitude(t, y, freq, start, stop):
    """Tone amplitude over the whole periods from start that end by stop."""
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise ToneError(f"reference window {start:g} to {stop:g} s is empty")
    periods = int(math.floor((stop - start) * freq * (1 + 1e-9)))
    if periods < 1:
        raise ToneError(f"reference window {start:g} to {stop:g} s holds "
                        f"no whole period")
    amplitude = tone_amplitude(t, y, freq, start, periods)
    if not amplitude > 0.0:
        raise ToneError("no tone before the blocker")
    return amplitude


def recovery(t, y, freq, tone_end, reference, window_db=WINDOW_DB):
    """Recovery time and deepest level after a blocker's end.

    reference is the tone's amplitude before the blocker. The recovery time
    runs from tone_end to the end of the last whole period whose amplitude
    lies more than window_db from it, above or below; the level is the
    lowest period against it, in dB. A record that does not hold the tone
    within the window for HELD_PERIODS periods after that has not
    recovered, and raises ToneError.
    """
    t = numpy.asarray(t, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if not (math.isfinite(reference) and reference > 0.0):
        raise ToneError(f"reference amplitude {reference!r} is not finite "
                        f"and positive")
    starts, amplitudes = envelope(t, y, freq, tone_end)
    level_db = 20.0 * numpy.log10(numpy.maximum(amplitudes, 1e-30) / reference)
    outside = numpy.nonzero(numpy.abs(level_db) > window_db)[0]
    last = -1 if not outside.size else int(outside[-1])
    held = len(starts) - 1 - last
    if held < HELD_PERIODS:
        where = ("" if last < 0 else
                 f"{level_db[last]:+.2f} dB at "
                 f"{(starts[last] - tone_end) * 1e9:.2f} ns after the tone, ")
        raise ToneError(f"not recovered by the record's end: {where}"
                        f"{held} periods within {window_db:g} dB after it, "
                        f"fewer than {HELD_PERIODS}")
    period = 1.0 / freq
    time = 0.0 if last < 0 else starts[last] + period - tone_end
    return time, float(numpy.min(level_db))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_run(text):
    """NAME=FILE@END, with the blocker's end in s."""
    return wake.parse_run(text, "END")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.blocker",
        description="Recovery of a tone's gain after a blocker ends, against "
                    "its gain before the blocker, from ngspice wrdata files.")
    parser.add_argument("runs", nargs="+", type=parse_run,
                        help="NAME=FILE@END: a wrdata file, relative to "
                             "$SIGNOFF_DIR when that is set, and the time "
                             "the blocker has fallen to zero in s")
    parser.add_argument("--freq", type=float, required=True,
                        help="tone frequency in Hz")
    parser.add_argument("--out", required=True,
                        help="output voltage vector, as v(rfout)")
    parser.add_argument("--reference", type=float, nargs=2, required=True,
                        metavar=("START", "STOP"),
                        help="window before the blocker in s; its whole "
                             "periods give the reference gain")
    parser.add_argument("--worst", default="",
                        help="comma-separated run names whose longest "
                             "recovery and deepest level are printed as "
                             "recovery_ns and recovery_dip_db")
    arguments = parser.parse_args(argv)

    names = [name for name, _, _ in arguments.runs]
    worst = [name for name in arguments.worst.split(",") if name]
    unknown = [name for name in worst if name not in names]
    if len(set(names)) != len(names) or unknown:
        print(f"blocker: repeated run names or unknown --worst {unknown}",
              file=sys.stderr)
        return 2

    start, stop = arguments.reference
    figures = {}
    try:
        for name, path, end in arguments.runs:
            if not stop <= end:
                raise ToneError(f"{name}: reference window ends at {stop:g} s, "
                                f"after the blocker's end at {end:g} s")
            path = in_run_folder(path)
            data = read_wrdata(path)
            time = column(data, "time", path)
            output = column(data, arguments.out, path)
            reference = reference_amplitude(time, output, arguments.freq,
                                            start, stop)
            figures[name] = recovery(time, output, arguments.freq, end,
                                     reference)
    except (ToneError, WrdataError) as failure:
        print(f"blocker: {failure}", file=sys.stderr)
        return 2

    for name, (time, dip) in figures.items():
        print(f"recovery_{name}_ns = {time * 1e9:.2f}")
        print(f"recovery_dip_{name}_db = {dip:.2f}")
    if worst:
        print(f"recovery_ns = "
              f"{max(figures[name][0] for name in worst) * 1e9:.2f}")
        print(f"recovery_dip_db = "
              f"{min(figures[name][1] for name in worst):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
