# ==============================================================================
# raw.py  reader for ngspice ASCII raw files of real data
# ==============================================================================

import numpy


class RawError(ValueError):
    """A raw file that cannot be read as one plot of real vectors."""


def read_raw(path):
    """Return {name: array} of the first plot of an ASCII ngspice raw file.

    Only real data is read: a complex plot, a missing section, a short or
    unparsable value list fails. ngspice writes some noise sources of one
    device twice under one name; a repeat is kept as NAME#2, NAME#3 and on.
    """
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as failure:
        raise RawError(f"{path}: cannot read ({failure})") from None

    header = {}
    names = []
    values_at = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for offset in range(1, count + 1):
                if index + offset >= len(lines):
                    raise RawError(f"{path}: variable list is cut short")
                fields = lines[index + offset].split()
                if len(fields) < 3 or fields[0] != str(offset - 1):
                    raise RawError(f"{path}: bad variable line "
                                   f"{lines[index + offset]!r}")
                name = fields[1]
                repeat = 2
                while name in names:
                    name = f"{fields[1]}#{repeat}"
                    repeat += 1
                names.append(name)
            index += count + 1
            continue
        if line.startswith("Values:"):
            values_at = index + 1
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        index += 1

    if values_at is None or not names:
        raise RawError(f"{path}: no Variables or Values section")
    if "complex" in header.get("Flags", "").lower():
        raise RawError(f"{path}: complex data is not read")

    points = _count(header, "No. Points", path)
    tokens = " ".join(lines[values_at:]).split()
    width = len(names) + 1
    if len(tokens) != points * width:
        raise RawError(f"{path}: {len(tokens)} values where {points} points "
                       f"of {len(names)} vectors need {points * width}")
    try:
        table = numpy.array(tokens, dtype=float).reshape(points, width)
    except ValueError:
        raise RawError(f"{path}: a value is not a number") from None
    if not numpy.array_equal(table[:, 0], numpy.arange(points)):
        raise RawError(f"{path}: point indices are out of order")
    if not numpy.all(numpy.isfinite(table[:, 1:])):
        raise RawError(f"{path}: a value is not finite")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def _count(header, key, path):
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no valid '{key}' line") from None
    if count < 1:
        raise RawError(f"{path}: '{key}' is {count}")
    return count
