# ==============================================================================
# wrdata.py  reader for ngspice wrdata tables
# ==============================================================================

import math
import os

import numpy


class WrdataError(ValueError):
    """A wrdata file that is missing, empty or garbled."""


def read_wrdata(path):
    """Read an ngspice wrdata file into a dict of name -> numpy array.

    The file must be written with `set wr_singlescale` and `set wr_vecnames`,
    so its first line names the columns (the scale first, then vectors such
    as v(out) or i(vdd)) and every other line holds one number per column.
    A missing or empty file, a file without rows, a row of the wrong length,
    a field that is not a finite number, or a name given twice raises
    WrdataError. A repeated name is what ngspice writes when wr_singlescale
    is not set (one scale column per vector).
    """
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip()]
    if not numbered:
        raise WrdataError(f"{path}: empty file")

    header_number, header = numbered[0]
    names = header.split()
    for name in names:
        if _is_number(name):
            raise WrdataError(f"{path}: line {header_number} holds numbers, "
                              f"not vector names (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WrdataError(f"{path}: column names given twice: "
                          + ", ".join(repeated))

    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise WrdataError(f"{path}: line {number} has {len(fields)} "
                              f"fields, expected {len(names)}")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WrdataError(f"{path}: line {number}: {name} "
                                  f"{field!r} is not a number") from None
            if not math.isfinite(value):
                raise WrdataError(f"{path}: line {number}: {name} "
                                  f"is {field}")
            row.append(value)
        rows.append(row)
    if not rows:
        raise WrdataError(f"{path}: no data rows")

    table = numpy.array(rows, dtype=float)
    return {name: table[:, column] for column, name in enumerate(names)}


def column(data, name, path="data"):
    """Return one column by name, or raise WrdataError listing the names."""
    if name not in data:
        raise WrdataError(f"{path}: no column {name!r} (columns: "
                          + ", ".join(data) + ")")
    return data[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def in_run_folder(path):
    """`path` as given, or inside $SIGNOFF_DIR when relative and that is set.

    Post scripts start in the project root and find their run's files so.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path
