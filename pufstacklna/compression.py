# ==============================================================================
# compression.py  gain change between a small and a large tone
# ==============================================================================

import argparse
import sys

from pufstacklna.tone import ToneError, gain_db, tone_amplitude
from pufstacklna.wrdata import WrdataError, column, in_run_folder, read_wrdata


def gain_change_db(small_gain_db, large_gain_db):
    """Size of the gain change from the small to the large tone, in dB.

    Compression and expansion both count, so the figure is never negative.
    """
    return abs(small_gain_db - large_gain_db)


def window_gain_db(time, output, freq, start, periods, input_dbm):
    amplitude = tone_amplitude(time, output, freq, start, periods)
    return gain_db(amplitude, input_dbm)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.compression",
        description="Gain at one tone in two windows of one transient, a "
                    "small input and then a large one, and their change.")
    parser.add_argument("file", help="wrdata file, relative to "
                                     "$SIGNOFF_DIR when that is set")
    parser.add_argument("--freq", type=float, required=True,
                        help="tone frequency in Hz")
    parser.add_argument("--out", required=True,
                        help="output voltage vector, as v(rfout)")
    parser.add_argument("--small", nargs=3, type=float, required=True,
                        metavar=("START", "PERIODS", "DBM"),
                        help="small-tone window start in s, whole periods "
                             "and available input power")
    parser.add_argument("--large", nargs=3, type=float, required=True,
                        metavar=("START", "PERIODS", "DBM"),
                        help="large-tone window, as --small")
    arguments = parser.parse_args(argv)

    path = in_run_folder(arguments.file)

    try:
        data = read_wrdata(path)
        time = column(data, "time", path)
        output = column(data, arguments.out, path)
        gains = []
        for start, periods, dbm in (arguments.small, arguments.large):
            if periods != int(periods):
                raise ToneError(f"{periods:g} periods is not a whole number")
            gains.append(window_gain_db(time, output, arguments.freq, start,
                                        int(periods), dbm))
        if arguments.small[2] >= arguments.large[2]:
            raise ToneError("the small tone must have less input power than "
                            "the large one")
    except (ToneError, WrdataError) as failure:
        print(f"compression: {failure}", file=sys.stderr)
        return 2

    print(f"small_gain_db = {gains[0]:.4f}")
    print(f"large_gain_db = {gains[1]:.4f}")
    print(f"gain_change_db = {gain_change_db(*gains):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
