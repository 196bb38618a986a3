# ==============================================================================
# extraction.py  rows on the c and rc extractions compared
# ==============================================================================
# Reads the spec/values.csv of two `signoff sim` runs of the same benches,
# one on the capacitance-only extraction and one with wire resistance, and
# writes a datasheet-style record of every row on both. `make rc-record`
# runs it. Rows that hold mismatch samples are left out of values.csv by
# `--samples 0`; their nominal figure is the one the bench prints in its log.
# A figure missing on either side is reported and makes the exit status 1.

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

# moves from c to rc that the design aims for, by figure
AIMS = {
    "sparam.s21_min_db":      (0.3, " dB", "S21 least over the band"),
    "noise.nf_max_db":        (0.3, " dB",
                               "noise figure greatest over the band"),
    "trim.current_error_pct": (1.0, "% of target", "trimmed core current"),
}

VALUE_COLUMNS = ("row", "where", "value")
LOGS          = ("command.log", "run.log")


class ExtractionError(ValueError):
    """An input of the record that is missing, garbled or inconsistent."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple | None
    at: dict
    samples: int | None
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def printed_name(self):
        return self.figure.split(".", 1)[1]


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
        name, figure = entry["name"], entry["figure"]
    except KeyError as key:
        raise ExtractionError(f"{path}: a [[spec]] lacks {key}") from None
    if figure.count(".") != 1:
        raise ExtractionError(f"{path}: row {name}: figure {figure!r} is "
                              f"not BENCH.NAME")
    low, high = entry.get("min"), entry.get("max")
    if low is None and high is None:
        raise ExtractionError(f"{path}: row {name} has no limit")
    corners = entry.get("corners")
    return Row(name=name, figure=figure,
               low=None if low is None else float(low),
               high=None if high is None else float(high),
               unit=entry.get("unit", ""),
               corners=None if corners is None else tuple(corners),
               at=dict(entry.get("at", {})),
               samples=entry.get("samples"),
               stretch=bool(entry.get("stretch", False)))


def places(row, corners):
    """The `where` entries of values.csv that a row has at these corners."""
    if not row.at:
        return list(corners)
    if row.samples:
        raise ExtractionError(f"row {row.name}: `at` with samples is not "
                              f"read by this record")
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


def printed_figure(run, row, corner):
    """A bench's nominal figure from the log of its run at one corner."""
    folder = run / "spec" / row.bench / corner
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        return None
    pattern = re.compile(rf"^\s*{re.escape(row.printed_name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for line in
             logs[0].read_text(encoding="utf-8", errors="replace").splitlines()
             if (match := pattern.match(line))]
    if not found:
        return None
    if len(found) > 1:
        raise ExtractionError(f"{logs[0]}: {row.printed_name} printed "
                              f"{len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise ExtractionError(f"{logs[0]}: {row.printed_name} = "
                              f"{found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ExtractionError(f"{logs[0]}: {row.printed_name} is {found[0]}")
    return value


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


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class Entry:
    row: Row
    where: str
    corner: str
    c: float | None
    rc: float | None

    @property
    def change(self):
        if self.c is None or self.rc is None:
            return None
        return self.rc - self.c

    @property
    def judged(self):
        return self.row.corners is None or self.corner in self.row.corners

    @property
    def verdict(self):
        if self.rc is None:
            return "missing"
        if not self.judged:
            return "not judged"
        if self.row.low is not None and self.rc < self.row.low:
            return "misses"
        if self.row.high is not None and self.rc > self.row.high:
            return "misses"
        return "meets"

    @property
    def aim(self):
        return AIMS.get(self.row.figure)

    @property
    def beyond_aim(self):
        if self.aim is None or self.change is None:
            return False
        return abs(self.change) > self.aim[0]


def compare(rows, benches, corners, c_values, rc_values, c_run=None,
            rc_run=None):
    """Every expected figure on both sides; unknown figures raise."""
    entries, expected = [], set()
    for row in rows:
        if row.bench not in benches:
            continue
        for corner in corners:
            for where in places(row, [corner]):
                expected.add((row.name, where))
                if row.samples:
                    c = None if c_run is None else \
                        printed_figure(c_run, row, corner)
                    rc = None if rc_run is None else \
                        printed_figure(rc_run, row, corner)
                else:
                    c = c_values.get((row.name, where))
                    rc = rc_values.get((row.name, where))
                entries.append(Entry(row, where, corner, c, rc))
    for side, values in (("c", c_values), ("rc", rc_values)):
        unknown = sorted(set(values) - expected)
        if unknown:
            raise ExtractionError(f"{side}: figures that no row of the run "
                                  f"expects: " + ", ".join(
                                      f"{row} at {where}"
                                      for row, where in unknown))
    return entries


def missing(entries):
    """(row, where, side) for each figure that one side lacks."""
    return [(entry.row.name, entry.where, side) for entry in entries
            for side, value in (("c", entry.c), ("rc", entry.rc))
            if value is None]


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def number(value):
    return "missing" if value is None else f"{value:.4g}"


def signed(value):
    return "missing" if value is None else f"{value:+.3g}"


def limit_text(row, corners):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.low is not None:
        text = f"{row.low:g}{unit} or more"
    else:
        text = f"{row.high:g}{unit} or less"
    if row.corners is not None and not set(corners) <= set(row.corners):
        text += f", at {', '.join(row.corners)}"
    if row.samples:
        text += f", {row.samples} samples"
    if row.stretch:
        text += " (stretch)"
    return text


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" for cell in cells[1:])
    return text


def title(text, mark):
    return [text, mark * len(text), ""]


def words(names, one, many):
    if len(names) == 1:
        return f"the {one} {names[0]}"
    return f"the {many} {', '.join(names[:-1])} and {names[-1]}"


def paragraph(text):
    return textwrap.wrap(text, width=76, break_on_hyphens=False) + [""]


def render(entries, context):
    """doc/extraction.rst from the comparison and the run's context."""
    benches = words(context["benches"], "bench", "benches")
    corners = words(context["corners"], "corner", "corners")
    heading = "pufstacklna rows on the core extracted with wire resistance"
    text = ["=" * len(heading), heading, "=" * len(heading), ""]
    text += paragraph(f"Generated by pufstacklna/extraction.py, run by "
                      f"``make {context['target']}`` on {context['date']}; "
                      f"not edited by hand.")

    text += title("1. Runs", "=")
    text += paragraph(
        f"Outside CI, ``make {context['target']}`` ran {benches} once, "
        f"without mismatch, at {corners}, on two "
        f"extractions of the drawn core: capacitance only (c, "
        f"{context['c_config']}, {context['c_run']}) and capacitance with "
        f"wire resistance (rc, {context['rc_config']}, {context['rc_run']}). "
        f"The extracted core holds {context['c_resistors']} resistors on c "
        f"and {context['rc_resistors']} on rc. Rows that hold mismatch "
        f"samples take the nominal figure that their bench prints.")

    text += title("2. Rows", "=")
    text += paragraph(
        "The table below gives each row's figure on both extractions at "
        "each corner, its change from c to rc, the row's limit and whether "
        "the figure on rc meets it. A row held at fewer corners is not "
        "judged at the others.")
    text += list_table(
        ["Row", "Corner", "c", "rc", "Change", "Limit", "rc"],
        [[entry.row.name + (f", {entry.row.unit}" if entry.row.unit else ""),
          entry.where, number(entry.c), number(entry.rc),
          signed(entry.change), limit_text(entry.row, context["corners"]),
          entry.verdict]
         for entry in entries])
    text.append("")

    text += title("3. Aimed moves", "=")
    aimed = [entry for entry in entries if entry.aim is not None]
    if aimed:
        moves = [f"the {words} by {size:g}{unit}"
                 for size, unit, words in AIMS.values()]
        text += paragraph(
            f"The core is drawn so that wire resistance moves "
            f"{', '.join(moves[:-1])} and {moves[-1]} or less. The table "
            f"below gives these moves from c to rc at each corner; a move "
            f"larger than its aim is marked exceeded.")
        text += list_table(
            ["Row", "Corner", "Change", "Aim", "Move"],
            [[entry.row.name, entry.where, signed(entry.change),
              f"{entry.aim[0]:g}{entry.aim[1]}",
              "missing" if entry.change is None else
              "exceeded" if entry.beyond_aim else "within"]
             for entry in aimed])
        text.append("")
    else:
        text += paragraph("No row of these benches has an aimed move.")

    text += title("4. Missing figures", "=")
    gaps = missing(entries)
    if gaps:
        text += paragraph("The table below lists the figures that were not "
                          "measured; each is a run that gave no value.")
        text += list_table(["Row", "Corner", "Extraction"],
                           [list(gap) for gap in gaps])
        text.append("")
    else:
        text += paragraph("Every row has a figure at every corner on both "
                          "extractions.")
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def split(text):
    return [word for word in re.split(r"[,\s]+", text) if word]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.extraction",
        description="Rows on the c and rc extractions of the core, from two "
                    "signoff sim runs, as an RST record.")
    parser.add_argument("c_values", help="spec/values.csv of the c run")
    parser.add_argument("rc_values", help="spec/values.csv of the rc run")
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
        c_names = {row.name: row for row in read_config(arguments.c_config)}
        if c_names != {row.name: row for row in rows}:
            raise ExtractionError(f"{arguments.c_config} and "
                                  f"{arguments.rc_config} differ in rows")
        benches, corners = split(arguments.benches), split(arguments.corners)
        if not benches or not corners:
            raise ExtractionError("no bench or no corner given")
        c_run = run_folder(arguments.c_values)
        rc_run = run_folder(arguments.rc_values)
        c_resistors, rc_resistors = resistor_count(c_run), \
            resistor_count(rc_run)
        if rc_resistors <= c_resistors:
            raise ExtractionError(f"{rc_run}: {rc_resistors} resistors "
                                  f"against {c_resistors} on c; the rc run "
                                  f"has no wire resistance")
        entries = compare(rows, benches, corners,
                          read_values(arguments.c_values),
                          read_values(arguments.rc_values), c_run, rc_run)
        context = {"target": arguments.target, "date": arguments.date,
                   "benches": benches, "corners": corners,
                   "c_config": arguments.c_config, "c_run": str(c_run),
                   "rc_config": arguments.rc_config, "rc_run": str(rc_run),
                   "c_resistors": c_resistors, "rc_resistors": rc_resistors}
        Path(arguments.out).write_text(render(entries, context),
                                       encoding="utf-8")
    except (ExtractionError, OSError) as failure:
        print(f"extraction: {failure}", file=sys.stderr)
        return 2

    print(f"extraction: wrote {arguments.out}", file=sys.stderr)
    gaps = missing(entries)
    for row, where, side in gaps:
        print(f"extraction: {row} at {where} missing on {side}",
              file=sys.stderr)
    return 1 if gaps else 0


if __name__ == "__main__":
    sys.exit(main())
