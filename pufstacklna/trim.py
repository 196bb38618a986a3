# ==============================================================================
# trim.py  bias trim code from measured supply currents
# ==============================================================================

import argparse
import math
import numbers
import sys
from collections.abc import Mapping

CODES = range(16)

# core current target at every corner, VDD pin, IREF excluded
TARGET_A = 10.9e-3

# the specification's trim accuracy
REACH_PCT = 5.0

# The DAC holds 17 fixed units and a binary set of 15, so the current at a
# code c is close to a step times (17 + c); the branches that do not scale
# add under one step. Readings whose lowest code stands outside this many
# steps cannot come from this DAC.
FIXED_STEPS_RANGE = (12.0, 25.0)


class TrimError(ValueError):
    """A reading, a target or a readings file that the trim cannot use."""


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _check_code(code, where):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"{where}: code {code!r} is not an integer")
    if not CODES.start <= code < CODES.stop:
        raise TrimError(f"{where}: code {code} is outside "
                        f"{CODES.start} to {CODES.stop - 1}")
    return int(code)


def _check_current(current, where):
    if isinstance(current, bool) or not isinstance(current, numbers.Real):
        raise TrimError(f"{where}: current {current!r} is not a number")
    current = float(current)
    if not math.isfinite(current):
        raise TrimError(f"{where}: current {current!r} is not finite")
    if current <= 0.0:
        raise TrimError(f"{where}: current {current!r} A is not positive")
    return current


def _check_target(target):
    if isinstance(target, bool) or not isinstance(target, numbers.Real):
        raise TrimError(f"target {target!r} is not a number")
    target = float(target)
    if not math.isfinite(target) or target <= 0.0:
        raise TrimError(f"target {target!r} A is not finite and positive")
    return target


def _pairs(readings):
    if isinstance(readings, Mapping):
        return list(readings.items())
    if isinstance(readings, (str, bytes)):
        raise TrimError("readings must be (code, current) pairs, not text")
    pairs = []
    for index, reading in enumerate(readings):
        try:
            code, current = reading
        except (TypeError, ValueError):
            raise TrimError(f"reading {index} ({reading!r}) is not a "
                            f"(code, current) pair") from None
        pairs.append((code, current))
    return pairs


def check_readings(readings, codes=CODES):
    """Return the readings as a dict code -> current after checking them.

    Every reading must have an integer code from 0 to 15 and a finite,
    positive current in A. Each code in `codes` (the codes that were
    measured) must have exactly one reading, and no other code may appear.
    """
    expected = [_check_code(code, "measured codes") for code in codes]
    if not expected:
        raise TrimError("no measured codes given")

    checked = {}
    for code, current in _pairs(readings):
        where = f"reading (code {code!r}, current {current!r})"
        code = _check_code(code, where)
        current = _check_current(current, where)
        if code in checked:
            raise TrimError(f"{where}: code {code} has two readings "
                            f"({checked[code]!r} A and {current!r} A)")
        checked[code] = current
    if not checked:
        raise TrimError("no readings")

    unexpected = sorted(set(checked) - set(expected))
    if unexpected:
        raise TrimError("readings for codes that were not measured: "
                        + ", ".join(str(code) for code in unexpected))
    missing = sorted(set(expected) - set(checked))
    if missing:
        raise TrimError("no reading for code "
                        + ", ".join(str(code) for code in missing))
    return checked


def check_rising(checked):
    """Fail unless the current rises with every measured code."""
    codes = sorted(checked)
    for lower, upper in zip(codes, codes[1:]):
        if not checked[upper] > checked[lower]:
            raise TrimError(f"readings do not rise with the code: code "
                            f"{upper} reads {checked[upper]:.6g} A, code "
                            f"{lower} {checked[lower]:.6g} A")


def fixed_steps(checked):
    """Current at the lowest measured code, in mean steps, less that code.

    For this DAC it is near its 17 fixed units. It needs two codes.
    """
    codes = sorted(checked)
    if len(codes) < 2:
        raise TrimError("one reading cannot show the DAC's step")
    low, high = codes[0], codes[-1]
    step = (checked[high] - checked[low]) / (high - low)
    if not step > 0.0:
        raise TrimError(f"readings do not rise from code {low} to {high}")
    return checked[low] / step - low


def check_dac(checked):
    """Fail unless the readings rise and their step fits this DAC."""
    check_rising(checked)
    steps = fixed_steps(checked)
    low, high = FIXED_STEPS_RANGE
    if not low <= steps <= high:
        codes = sorted(checked)
        raise TrimError(f"readings cannot come from this DAC: code "
                        f"{codes[0]} reads {steps + codes[0]:.3g} times the "
                        f"mean step from code {codes[0]} to {codes[-1]}, "
                        f"where {low:g} to {high:g} plus the code fit its 17 "
                        f"fixed units")


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

def choose_code(readings, target, codes=CODES, reach_pct=REACH_PCT):
    """Return the code whose supply current is nearest the target.

    `readings` holds (code, current in A) pairs or maps code to current,
    `target` is the wanted current in A and `codes` lists the codes that were
    measured (all 16 by default). When two codes are exactly as near, the
    lower code wins, because it draws less power. Any missing, duplicated,
    non-finite, zero, negative or unparsable reading, a code outside 0 to 15
    or a target that is not a finite positive current raises TrimError.
    So do readings that do not rise with the code or whose step does not fit
    the DAC, and a target that no code reaches within `reach_pct` percent:
    a part that cannot be trimmed is never given a code.
    """
    target = _check_target(target)
    checked = check_readings(readings, codes)
    check_dac(checked)
    code = min(checked, key=lambda code: (abs(checked[code] - target), code))
    error = 100.0 * (checked[code] - target) / target
    if not abs(error) <= reach_pct:
        raise TrimError(f"no code reaches the target {target:.6g} A within "
                        f"{reach_pct:g}%: the nearest, code {code}, reads "
                        f"{checked[code]:.6g} A ({error:+.3g}%)")
    return code


def current_error_pct(readings, code, target, codes=CODES):
    """Signed error of the current at `code` against the target, in percent."""
    target = _check_target(target)
    checked = check_readings(readings, codes)
    if code not in checked:
        raise TrimError(f"no reading for code {code!r}")
    return 100.0 * (checked[code] - target) / target


# ------------------------------------------------------------------------------
# Readings file
# ------------------------------------------------------------------------------

def parse_readings(text):
    """Parse lines of `CODE CURRENT` (current in A) into (code, current) pairs.

    Blank lines and `#` comments are skipped. A line with another number of
    fields, a code that is not an integer from 0 to 15, or a current that is
    not a finite positive number raises TrimError naming the line.
    """
    readings = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"line {number} ({line.strip()!r})"
        if len(fields) != 2:
            raise TrimError(f"{where}: expected CODE CURRENT, "
                            f"found {len(fields)} fields")
        try:
            code = int(fields[0])
        except ValueError:
            raise TrimError(f"{where}: code {fields[0]!r} is not an "
                            f"integer") from None
        try:
            current = float(fields[1])
        except ValueError:
            raise TrimError(f"{where}: current {fields[1]!r} is not a "
                            f"number") from None
        readings.append((_check_code(code, where),
                         _check_current(current, where)))
    return readings


def read_readings(path):
    """Read and parse a readings file."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read ({error})") from None
    try:
        return parse_readings(text)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Hand-over to a bench
# ------------------------------------------------------------------------------

def write_code_raw(path, code):
    """Write `code` as the single vector `code` of an ASCII ngspice raw file.

    An ngspice control block cannot read a number from a text file, but its
    `load` command reads a raw file, so the bench takes the code this way.
    """
    _check_code(code, f"code {code!r}")
    text = ("Title: trim code\n"
            "Date: none\n"
            "Plotname: trim\n"
            "Flags: real\n"
            "No. Variables: 1\n"
            "No. Points: 1\n"
            "Variables:\n"
            "\t0\tcode\tnotype\n"
            "Values:\n"
            f" 0\t{int(code)}\n")
    with open(path, "w", encoding="ascii") as stream:
        stream.write(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.trim",
        description="Pick the trim code whose supply current is nearest "
                    "the target. Exits 2 on any bad reading and on a part "
                    "that cannot be trimmed.")
    parser.add_argument("readings", help="file of CODE CURRENT lines, in A")
    parser.add_argument("--target", type=float, default=TARGET_A,
                        help="target supply current in A (default %(default)g)")
    parser.add_argument("--raw", metavar="PATH",
                        help="also write the code as an ngspice raw file, "
                             "for a bench to load")
    arguments = parser.parse_args(argv)

    try:
        readings = read_readings(arguments.readings)
        try:
            code = choose_code(readings, arguments.target)
            error = current_error_pct(readings, code, arguments.target)
        except TrimError as failure:
            raise TrimError(f"{arguments.readings}: {failure}") from None
    except TrimError as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 2

    if arguments.raw:
        write_code_raw(arguments.raw, code)
    print(f"code = {code}")
    print(f"current_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
