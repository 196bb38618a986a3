# ==============================================================================
# extraction.py  rows on the c and rc extractions side by side
# ==============================================================================
# Reads `signoff sim` runs of the same benches, on the capacitance-only
# extraction (c) and with wire resistance (rc), one or more runs a side, and
# writes a record of every row's figures on both with their change. Each
# row's status is signoff's own, copied from its run's spec/table.md; this
# record gives none of its own. `make rc-record` runs it. A row with
# mismatch samples has a figure for each sample, and both sides draw the
# same samples. A figure or status missing on either side is reported and
# makes the exit status 1.

import argparse
import csv
import datetime
import itertools
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VALUE_COLUMNS = ("row", "where", "value")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")


class ExtractionError(ValueError):
    """An input of the record that is missing, garbled or inconsistent."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    at: dict
    samples: int | None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def printed_name(self):
        return self.figure.split(".", 1)[1]


@dataclass(frozen=True)
class Status:
    """One line of signoff's spec/table.md."""
    limit: str
    worst: str
    unit: str
    where: str
    status: str


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_config(path, root=ROOT):
    """Rows of a signoff configuration and the files it includes."""
    rows, seen = [], set()
    _collect(Path(path), Path(root), rows, seen)
    if not rows:
        raise ExtractionError(f"{path}: no [[spec]] rows")
    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ExtractionError(f"{path}: rows given twice: "
                              + ", ".join(repeated))
    return rows


def _collect(path, root, rows, seen):
    full = path if path.is_absolute() else root / path
    if full in seen:
        raise ExtractionError(f"{path}: included twice")
    seen.add(full)
    try:
        with open(full, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"{path}: cannot read ({error})") from None
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        _collect(Path(name), root, rows, seen)
    for entry in config.get("spec", []):
        rows.append(_row(entry, path))


def _row(entry, path):
    try:
        name, figure, about = entry["name"], entry["figure"], entry["about"]
    except KeyError as key:
        raise ExtractionError(f"{path}: a [[spec]] lacks {key}") from None
    if figure.count(".") != 1:
        raise ExtractionError(f"{path}: row {name}: figure {figure!r} is "
                              f"not BENCH.NAME")
    return Row(name=name, figure=figure, about=about,
               at=dict(entry.get("at", {})), samples=entry.get("samples"))


def places(row, corners):
    """The `where` entries of values.csv that a row has at these corners."""
    if row.samples and row.at:
        raise ExtractionError(f"row {row.name}: `at` with samples is not "
                              f"read by this record")
    if row.samples:
        return [f"{corner} sample {sample}" for corner in corners
                for sample in range(1, row.samples + 1)]
    if not row.at:
        return list(corners)
    settings = [[(key, value) for value in
                 (values if isinstance(values, list) else [values])]
                for key, values in row.at.items()]
    return [" ".join([corner] + [f"{key}={_setting(value)}"
                                 for key, value in combo])
            for corner in corners for combo in itertools.product(*settings)]


def _setting(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_values(path):
    """values.csv of `signoff sim` as {(row, where): value}."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise ExtractionError(f"{path}: empty file")
    header = [name.strip() for name in lines[0]]
    for name in VALUE_COLUMNS:
        if name not in header:
            raise ExtractionError(f"{path}: no column {name!r} (columns: "
                                  + ", ".join(header) + ")")
    index = {name: header.index(name) for name in VALUE_COLUMNS}
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise ExtractionError(f"{path}: line {number} has {len(fields)} "
                                  f"fields, expected {len(header)}")
        row, where = fields[index["row"]], fields[index["where"]]
        text = fields[index["value"]]
        try:
            value = float(text)
        except ValueError:
            raise ExtractionError(f"{path}: line {number}: {row} at {where}: "
                                  f"{text!r} is not a number") from None
        if not math.isfinite(value):
            raise ExtractionError(f"{path}: line {number}: {row} at {where} "
                                  f"is {text}")
        if (row, where) in values:
            raise ExtractionError(f"{path}: line {number}: {row} at {where} "
                                  f"given twice")
        values[(row, where)] = value
    return values


def _cells(line):
    """The cells of a Markdown table line, `\\|` kept as a bar."""
    inner = line.strip()
    if not (inner.startswith("|") and inner.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", inner[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    """spec/table.md of `signoff sim` as {row text: Status}."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot read ({error})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise ExtractionError(f"{path}: no table")
    header = _cells(lines[0])
    if header is None:
        raise ExtractionError(f"{path}: line 1 is not a table header")
    for name in TABLE_COLUMNS:
        if name not in header:
            raise ExtractionError(f"{path}: no column {name!r} (columns: "
                                  + ", ".join(header) + ")")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise ExtractionError(f"{path}: line 2 is not the header's rule")
    index = {name: header.index(name) for name in TABLE_COLUMNS}
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(header):
            raise ExtractionError(f"{path}: line {number} is not a row of "
                                  f"{len(header)} cells")
        text = cells[index["Row"]]
        if text in table:
            raise ExtractionError(f"{path}: line {number}: row {text!r} "
                                  f"given twice")
        if not cells[index["Status"]]:
            raise ExtractionError(f"{path}: line {number}: row {text!r} "
                                  f"has no status")
        table[text] = Status(*(cells[index[name]]
                               for name in TABLE_COLUMNS[1:]))
    return table


def resistor_count(run):
    """Resistor lines in the extracted netlists of a run folder."""
    netlists = sorted((run / "netlists").glob("*.spice"))
    if not netlists:
        raise ExtractionError(f"{run / 'netlists'}: no extracted netlist")
    return sum(1 for netlist in netlists
               for line in netlist.read_text(encoding="utf-8").splitlines()
               if line[:1] in "Rr")


def run_folder(values_path):
    """The `--out` folder of a run, from its spec/values.csv."""
    values_path = Path(values_path)
    if values_path.name != "values.csv" or values_path.parent.name != "spec":
        raise ExtractionError(f"{values_path}: not a run's spec/values.csv")
    return values_path.parent.parent


@dataclass
class Side:
    """The runs of one extraction, merged."""
    runs: list
    values: dict
    table: dict
    resistors: int


def read_side(values_paths, side):
    """Figures, statuses and resistor count of one side's runs.

    Each row comes from one run only, and every run holds the same
    extracted core.
    """
    if not values_paths:
        raise ExtractionError(f"{side}: no run given")
    runs, values, table, counts = [], {}, {}, {}
    for values_path in values_paths:
        run = run_folder(values_path)
        if run in runs:
            raise ExtractionError(f"{side}: run {run} given twice")
        runs.append(run)
        counts[run] = resistor_count(run)
        for key, value in read_values(values_path).items():
            if key in values:
                raise ExtractionError(f"{side}: {key[0]} at {key[1]} given "
                                      f"by two runs ({run})")
            values[key] = value
        for text, status in read_table(run / "spec" / "table.md").items():
            if text in table:
                raise ExtractionError(f"{side}: row {text!r} given by two "
                                      f"runs ({run})")
            table[text] = status
    if len(set(counts.values())) != 1:
        raise ExtractionError(f"{side}: runs on different extractions ("
                              + ", ".join(f"{run}: {count} resistors"
                                          for run, count in counts.items())
                              + ")")
    return Side(runs, values, table, counts[runs[0]])


# ------------------------------------------------------------------------------
# Side by side
# ------------------------------------------------------------------------------

@dataclass
class Entry:
    row: Row
    where: str
    c: float | None
    rc: float | None

    @property
    def change(self):
        if self.c is None or self.rc is None:
            return None
        return self.rc - self.c


def compare(rows, benches, corners, c_values, rc_values):
    """Every expected figure on both sides; unknown figures raise."""
    entries, expected = [], set()
    for row in rows:
        if row.bench not in benches:
            continue
        for where in places(row, corners):
            expected.add((row.name, where))
            entries.append(Entry(row, where, c_values.get((row.name, where)),
                                 rc_values.get((row.name, where))))
    for side, values in (("c", c_values), ("rc", rc_values)):
        unknown = sorted(set(values) - expected)
        if unknown:
            raise ExtractionError(f"{side}: figures that no row of the run "
                                  f"expects: " + ", ".join(
                                      f"{row} at {where}"
                                      for row, where in unknown))
    return entries


def statuses(rows, benches, table, side):
    """{row name: Status or None} of the rows run, from one run's table.

    The table must have no line of a row outside these benches.
    """
    run = [row for row in rows if row.bench in benches]
    by_about = {row.about: row for row in run}
    unknown = sorted(set(table) - set(by_about))
    if unknown:
        raise ExtractionError(f"{side}: table rows that no row of the run "
                              f"names: " + ", ".join(unknown))
    return {row.name: table.get(row.about) for row in run}


def missing(entries, status_pairs):
    """(row, where, side) for each figure or status that one side lacks."""
    gaps = [(entry.row.name, entry.where, side) for entry in entries
            for side, value in (("c", entry.c), ("rc", entry.rc))
            if value is None]
    gaps += [(name, "status", side) for name, pair in status_pairs.items()
             for side, status in zip(("c", "rc"), pair)
             if status is None]
    return gaps


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def number(value):
    return "missing" if value is None else f"{value:.4g}"


def signed(value):
    return "missing" if value is None else f"{value:+.3g}"


def status_text(status):
    if status is None:
        return "missing"
    worst = f"{status.worst} {status.unit}".strip()
    return f"{status.status}: {worst} at {status.where}"


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" for cell in cells[1:])
    return text


def introduced_table(intro, header, lines):
    """A table with the sentence that introduces it."""
    return paragraph(intro) + list_table(header, lines) + [""]


def title(text, mark):
    return [text, mark * len(text), ""]


def words(names, one, many):
    if len(names) == 1:
        return f"the {one} {names[0]}"
    return f"the {many} {', '.join(names[:-1])} and {names[-1]}"


def paragraph(text):
    return textwrap.wrap(text, width=76, break_on_hyphens=False) + [""]


def render(entries, status_pairs, rows, context):
    """doc/extraction.rst from both runs and their context."""
    benches = words(context["benches"], "bench", "benches")
    corners = words(context["corners"], "corner", "corners")
    heading = "pufstacklna rows on the core extracted with wire resistance"
    text = ["=" * len(heading), heading, "=" * len(heading), ""]
    text += paragraph(f"Generated by pufstacklna/extraction.py, run by "
                      f"``make {context['target']}`` on {context['date']}; "
                      f"not edited by hand.")

    text += title("1. Runs", "=")
    text += paragraph(
        f"Outside CI, ``make {context['target']}`` ran {benches} at "
        f"{corners}, rows with mismatch samples with their samples and the "
        f"rest once, nominal, on two extractions of the drawn core: "
        f"capacitance only (c, {context['c_config']}) and capacitance with "
        f"wire resistance (rc, {context['rc_config']}). The extracted core "
        f"holds {context['c_resistors']} resistors on c and "
        f"{context['rc_resistors']} on rc.")
    text += introduced_table(
        "The runs below made the figures, one ``signoff sim`` each.",
        ["Extraction", "Run folder"],
        [[side, str(run)] for side in ("c", "rc")
         for run in context[f"{side}_runs"]])

    text += title("2. Status", "=")
    lines = []
    for row in rows:
        if row.name not in status_pairs:
            continue
        c_status, rc_status = status_pairs[row.name]
        known = c_status or rc_status
        limit = known.limit if known else ""
        lines.append([row.name, limit, status_text(c_status),
                      status_text(rc_status)])
    text += introduced_table(
        "The table below gives each row's status on both runs as "
        "``signoff sim`` wrote it in the run's spec/table.md, with its "
        "limit, its worst figure and where that figure was found.",
        ["Row", "Limit", "c", "rc"], lines)

    text += title("3. Figures", "=")
    text += introduced_table(
        "The table below gives each row's figure on both extractions at "
        "each corner and its change from c to rc; a row with mismatch "
        "samples has a line for each sample, drawn alike on both.",
        ["Row", "Corner", "c", "rc", "Change"],
        [[entry.row.name, entry.where, number(entry.c), number(entry.rc),
          signed(entry.change)] for entry in entries])

    text += title("4. Missing figures", "=")
    gaps = missing(entries, status_pairs)
    if gaps:
        text += introduced_table(
            "The table below lists each figure or status that a run did "
            "not give.", ["Row", "Corner", "Extraction"],
            [list(gap) for gap in gaps])
    else:
        text += paragraph("Every row has a figure at every corner and a "
                          "status on both extractions.")
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def split(text):
    return [word for word in re.split(r"[,\s]+", text) if word]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.extraction",
        description="Rows on the c and rc extractions of the core, from "
                    "signoff sim runs, as an RST record.")
    parser.add_argument("--c", nargs="+", required=True, metavar="VALUES",
                        help="spec/values.csv of each run on c")
    parser.add_argument("--rc", nargs="+", required=True, metavar="VALUES",
                        help="spec/values.csv of each run on rc")
    parser.add_argument("--c-config", default="signoff/pufstacklna.toml")
    parser.add_argument("--rc-config", default="extraction/rc.toml")
    parser.add_argument("--benches", required=True,
                        help="benches run, with commas or spaces")
    parser.add_argument("--corners", required=True,
                        help="corners run, with commas between them")
    parser.add_argument("--out", required=True, help="RST file to write")
    parser.add_argument("--target", default="rc-record",
                        help="make target named in the header")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    arguments = parser.parse_args(argv)

    try:
        rows = read_config(arguments.rc_config)
        if read_config(arguments.c_config) != rows:
            raise ExtractionError(f"{arguments.c_config} and "
                                  f"{arguments.rc_config} differ in rows")
        benches, corners = split(arguments.benches), split(arguments.corners)
        if not benches or not corners:
            raise ExtractionError("no bench or no corner given")
        c, rc = read_side(arguments.c, "c"), read_side(arguments.rc, "rc")
        if rc.resistors <= c.resistors:
            raise ExtractionError(f"rc: {rc.resistors} resistors against "
                                  f"{c.resistors} on c; the rc runs have no "
                                  f"wire resistance")
        entries = compare(rows, benches, corners, c.values, rc.values)
        sides = [statuses(rows, benches, each.table, side)
                 for side, each in (("c", c), ("rc", rc))]
        status_pairs = {name: (sides[0][name], sides[1][name])
                        for name in sides[0]}
        context = {"target": arguments.target, "date": arguments.date,
                   "benches": benches, "corners": corners,
                   "c_config": arguments.c_config, "c_runs": c.runs,
                   "rc_config": arguments.rc_config, "rc_runs": rc.runs,
                   "c_resistors": c.resistors, "rc_resistors": rc.resistors}
        Path(arguments.out).write_text(
            render(entries, status_pairs, rows, context), encoding="utf-8")
    except (ExtractionError, OSError) as failure:
        print(f"extraction: {failure}", file=sys.stderr)
        return 2

    print(f"extraction: wrote {arguments.out}", file=sys.stderr)
    gaps = missing(entries, status_pairs)
    for row, where, side in gaps:
        print(f"extraction: {row} at {where} missing on {side}",
              file=sys.stderr)
    return 1 if gaps else 0


if __name__ == "__main__":
    sys.exit(main())
