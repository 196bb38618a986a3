# ==============================================================================
# sweeps.py  two-tone, trim and fit sweeps of the model
# ==============================================================================
# Reads the model bench's cards from build/model and runs the model alone in
# build/sweeps; `make model-fit`, `make two-tone` and `make trim-sweep` call
# it. Each target writes a record build/sweeps/TARGET.txt and exits non-zero
# after any failed run or measurement.

import argparse
import concurrent.futures
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy

from pufstacklna import model
from pufstacklna.bench import BenchError, model_deck, run_ngspice
from pufstacklna.bench import scalars as bench_scalars, sparameter_lines
from pufstacklna.tone import ToneError
from pufstacklna.trim import CODES, TARGET_A
from pufstacklna.twotone import (TwoToneError, swept_intercept_dbm,
                                 tone_powers)
from pufstacklna.wrdata import WrdataError, column, read_wrdata

ROOT       = Path(__file__).resolve().parent.parent
MODEL_OSDI = ROOT / "build/models/lna.osdi"
CARDS      = ROOT / "build/model/spec/model"
OUTPUT     = ROOT / "build/sweeps"
DOC        = ROOT / "doc"
LIMITS     = ROOT / "signoff/pufstacklna.limits.toml"

CORNERS    = ("tt", "slow_cold", "slow_hot", "fast_cold")
TARGETS    = ("model-fit", "two-tone", "trim-sweep")
WORKERS    = 3              # ngspice processes at once
COLOURS    = {"tt": "tab:blue", "slow_cold": "tab:green",
              "slow_hot": "tab:red", "fast_cold": "tab:purple"}

# two tones, the first pair plotted
TONE_PAIRS_HZ = ((4.0e9, 4.1e9), (3.1e9, 3.2e9), (10.5e9, 10.6e9))
SWEEP_DBM     = tuple(-40.0 + 2.5 * step for step in range(17))
FIT_LIMIT_DBM = -25.0       # intercept from these points and below
TONE_START_S  = 4e-9        # window of one spacing period from here
TONE_STOP_S   = 14e-9
# At 2 ps, the model bench's step at 4 GHz, the products at 10.5 GHz sit on
# a numerical floor near -91 dBm; at 0.5 ps they follow slope 3 down to
# -40 dBm within 0.6 dB at every corner.
TONE_STEP_S   = 0.5e-12

# Largest departure of a fit point from its slope-1 or slope-3 line; one
# point of seven this far off moves the intercept by under 0.1 dB.
SLOPE_TOLERANCE_DB = 1.0

# trim sweep
TRIM_FREQUENCY_HZ = 6e9

# S-parameters on the grid of the model bench's transistor run
FIT_POINTS   = 200
FIT_LOW_HZ   = 0.1e9
FIT_HIGH_HZ  = 20e9
PLOT_LOW_HZ  = 1e9
PLOT_HIGH_HZ = 14e9
PLOTTED      = {"S21": (1, 0), "S11": (0, 0), "S22": (1, 1)}

COMPLAINT = re.compile(r"\berror\b|failed|out of bounds|aborted",
                       re.IGNORECASE)

FAILURES = (BenchError, model.ModelError, TwoToneError, ToneError,
            WrdataError, OSError)


class SweepError(ValueError):
    """An input, a run or a reading that a sweep cannot use."""


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

class Record:
    """What a target ran, its results and its failures, in order."""

    def __init__(self, target):
        self.target = target
        self.lines = []
        self.failures = 0

    def add(self, line=""):
        self.lines.append(line)
        print(line, flush=True)

    def fail(self, message):
        self.failures += 1
        self.add(f"FAILED  {message}")

    def text(self):
        verdict = ("complete" if self.failures == 0
                   else f"FAILED, {self.failures} failure(s)")
        return "\n".join(self.lines + ["", f"result  {verdict}", ""])

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.target}.txt"
        path.write_text(self.text())
        return path

    def status(self):
        return 0 if self.failures == 0 else 1


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def emf(dbm, port_ohm=model.PORT_OHM):
    """Peak source EMF for dBm available into the port: sqrt(8 R P)."""
    if not math.isfinite(dbm):
        raise SweepError(f"power {dbm!r} dBm is not finite")
    return math.sqrt(8.0 * port_ohm * 1e-3 * 10.0 ** (dbm / 10.0))


def corner_supplies(path=LIMITS):
    """Supply voltage of each locked corner, by name."""
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})") from None
    supplies = {}
    for entry in data.get("corner", []):
        name, vdd = entry.get("name"), entry.get("vdd")
        if not isinstance(name, str) or isinstance(vdd, bool) \
                or not isinstance(vdd, (int, float)) \
                or not (math.isfinite(vdd) and vdd > 0.0):
            raise SweepError(f"{path}: corner {entry!r} has no name and "
                             f"positive vdd")
        supplies[name] = float(vdd)
    if not supplies:
        raise SweepError(f"{path}: no corners")
    return supplies


def parse_corners(text, supplies):
    corners = [name.strip() for name in text.split(",") if name.strip()]
    if not corners:
        raise SweepError("no corners given")
    unknown = [name for name in corners if name not in supplies]
    if unknown:
        raise SweepError(f"unknown corner(s): {', '.join(unknown)}")
    if len(set(corners)) != len(corners):
        raise SweepError(f"a corner is given twice: {text}")
    return corners


def fitted_code(parameters, where="card"):
    """The card's code_fit as an integer trim code."""
    value = parameters.get("code_fit")
    if value is None:
        raise SweepError(f"{where}: no code_fit")
    if value != round(value) or int(round(value)) not in CODES:
        raise SweepError(f"{where}: code_fit {value!r} is not a trim code")
    return int(round(value))


def card_for_code(parameters, code, where="card"):
    """The card's parameters at another trim code; code_fit kept."""
    if isinstance(code, bool) or not isinstance(code, int) \
            or code not in CODES:
        raise SweepError(f"code {code!r} is not a trim code "
                         f"({CODES.start} to {CODES.stop - 1})")
    fitted_code(parameters, where)
    if "code" not in parameters:
        raise SweepError(f"{where}: no code")
    changed = dict(parameters)
    changed["code"] = float(code)
    return changed


def read_corner_card(cards, corner):
    path = cards / corner / "lna_model.inc"
    if not path.is_file():
        raise SweepError(f"{path} is missing; the model bench writes it")
    parameters = model.read_card(path)
    fitted_code(parameters, path)
    return path, parameters


def shown(path):
    """A path relative to the project when it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def card_line(corner, path, code, vdd):
    written = time.strftime("%Y-%m-%d %H:%M",
                            time.localtime(path.stat().st_mtime))
    return (f"card    {corner:<10} {shown(path)}, written "
            f"{written}, code_fit {code}, vdd {vdd:g} V")


def scalars(output, names):
    """Values that a run printed as 'name = value', each exactly once."""
    try:
        return bench_scalars(output, names)
    except BenchError as failure:
        raise SweepError(str(failure)) from None


def bench_figures(cards, corner, names):
    """Figures that the model bench printed for a corner."""
    path = cards / corner / "command.log"
    try:
        return scalars(path.read_text(), names)
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error})") from None
    except SweepError as failure:
        raise SweepError(f"{path}: {failure}") from None


# ------------------------------------------------------------------------------
# Intercepts
# ------------------------------------------------------------------------------

SIDES = {"lower": ("low", "lower_product"), "upper": ("high", "upper_product")}


def fit_points(rows, limit_dbm=FIT_LIMIT_DBM):
    kept = [row for row in rows if row["input_dbm"] <= limit_dbm]
    if len(kept) < 2:
        raise SweepError(f"{len(kept)} point(s) at or below {limit_dbm:g} "
                         f"dBm, at least 2 needed")
    return kept


def slope_lines(rows, side, limit_dbm=FIT_LIMIT_DBM):
    """Gain of the slope-1 line and offset of the slope-3 line of a side."""
    fundamental, product = SIDES[side]
    kept = fit_points(rows, limit_dbm)
    gain = numpy.mean([row[fundamental] - row["input_dbm"] for row in kept])
    offset = numpy.mean([row[product] - 3.0 * row["input_dbm"]
                         for row in kept])
    return float(gain), float(offset)


def check_slopes(rows, side, limit_dbm=FIT_LIMIT_DBM,
                 tolerance_db=SLOPE_TOLERANCE_DB):
    """Every fit point within tolerance of its slope-1 or slope-3 line.

    A product on the simulator's noise floor or a compressed fundamental
    shows here, before it shifts the intercept.
    """
    fundamental, product = SIDES[side]
    gain, offset = slope_lines(rows, side, limit_dbm)
    for row in fit_points(rows, limit_dbm):
        for name, line in ((fundamental, row["input_dbm"] + gain),
                           (product, 3.0 * row["input_dbm"] + offset)):
            departure = row[name] - line
            if not abs(departure) <= tolerance_db:
                raise SweepError(
                    f"{name.replace('_', ' ')} at {row['input_dbm']:g} dBm "
                    f"is {departure:+.2f} dB off its line (at most "
                    f"{tolerance_db:g} dB)")


def sweep_intercepts(rows, limit_dbm=FIT_LIMIT_DBM):
    """Lower, upper and worse swept intercepts from a power sweep.

    rows hold input_dbm and the four powers of tone_powers; only points at
    or below limit_dbm enter the fit, and each must lie on its line.
    """
    values = []
    try:
        kept = fit_points(rows, limit_dbm)
        inputs = [row["input_dbm"] for row in kept]
        for side, (fundamental, product) in SIDES.items():
            check_slopes(rows, side, limit_dbm)
            values.append(swept_intercept_dbm(
                inputs, [row[fundamental] for row in kept],
                [row[product] for row in kept]))
    except (KeyError, TypeError) as error:
        raise SweepError(f"a sweep point lacks a power ({error})") from None
    return values[0], values[1], min(values)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def model_run(folder, name, card, vdd, ports, control):
    return model_deck(folder, name, card, vdd, MODEL_OSDI, ports, control,
                      "pufstacklna/sweeps.py")


SPARAMETER_PORTS = ["vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50",
                    "vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50"]


def tone_ports(low, high, dbm):
    amplitude = emf(dbm)
    return [f"vlow    source  0      dc 0 sin(0 {amplitude:.6e} {low:g} 0)",
            f"vhigh   source2 source dc 0 sin(0 {amplitude:.6e} {high:g} 0)",
            "rsource source2 rfin   50",
            "rload   rfout   0      50"]


def tone_run(name):
    return [f"tran {TONE_STEP_S:g} {TONE_STOP_S:g} 0 {TONE_STEP_S:g}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name} v(rfout)"]


def run_folder(target, corner):
    """An empty folder of the sweep's own, without the kit's .spiceinit."""
    folder = OUTPUT / target / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # the model needs no process kit
    (folder / ".spiceinit").write_text("* model runs, no kit\n")
    return folder


def complaint(log):
    """The first line of a run's log that says what went wrong."""
    try:
        lines = log.read_text().splitlines()
    except OSError:
        return ""
    for line in lines:
        if COMPLAINT.search(line):
            return line.strip()
    return ""


def run_all(jobs):
    """Run (key, deck, reading) jobs, at most WORKERS at once.

    Returns key -> value or key -> failure text, in the order given.
    """
    def one(job):
        _, deck, reading = job
        try:
            output, _ = run_ngspice(deck.parent, deck)
            return reading(output)
        except (SweepError, *FAILURES) as failure:
            reason = complaint(deck.with_suffix(".log"))
            return SweepError(f"{shown(deck)}: {failure}"
                              + (f" ({reason})" if reason else ""))

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        values = list(pool.map(one, jobs))
    return {job[0]: value for job, value in zip(jobs, values)}


# ------------------------------------------------------------------------------
# Model fit
# ------------------------------------------------------------------------------

def decibels(network, entry):
    """One S-parameter in dB; the model's S12 is zero and left alone."""
    return 20.0 * numpy.log10(numpy.abs(network.s[:, entry[0], entry[1]]))


def network(frequency, s, name):
    import skrf

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=s, z0=model.PORT_OHM, name=name)


def corner_cards(record, corners, cards, target):
    """Each readable corner's card, fitted code and empty run folder."""
    for corner in corners:
        try:
            path, parameters = read_corner_card(cards, corner)
        except (SweepError, model.ModelError) as failure:
            record.fail(f"{corner}: {failure}")
            continue
        yield (corner, path, parameters, fitted_code(parameters, path),
               run_folder(target, corner))


def fitted_cards(record, corners, cards, target):
    """Each corner's card at its fitted code, copied into the run folder."""
    for corner, path, parameters, code, folder in corner_cards(
            record, corners, cards, target):
        card = folder / "card.inc"
        model.write_card(card, card_for_code(parameters, code, path))
        yield corner, path, code, folder, card


def model_fit(record, corners, cards, supplies):
    """Model and transistor networks per corner at the fitted code."""
    jobs = []
    for corner, path, code, folder, card in fitted_cards(record, corners,
                                                         cards, "model-fit"):
        deck = model_run(folder, "model_sparameters", card, supplies[corner],
                          SPARAMETER_PORTS,
                          [f"sp lin {FIT_POINTS} {FIT_LOW_HZ:g} "
                           f"{FIT_HIGH_HZ:g}",
                           *sparameter_lines("model_sparameters.dat")])
        jobs.append((corner, deck,
                     lambda _, folder=folder: model.read_sparameters(
                         folder / "model_sparameters.dat")))
        record.add(card_line(corner, path, code, supplies[corner]))

    results = run_all(jobs)
    networks = {}
    record.add("")
    record.add("largest model - transistors in the band 3.1 to 10.6 GHz, dB")
    record.add(f"{'corner':<10} "
               + " ".join(f"{name:>7}" for name in PLOTTED) + "  files")
    for corner, value in results.items():
        if isinstance(value, Exception):
            record.fail(f"{corner}: {value}")
            continue
        try:
            frequency, s = value
            sparameters = cards / corner / "sparameters.dat"
            transistor_frequency, transistor_s = model.read_sparameters(
                sparameters)
            if frequency.shape != transistor_frequency.shape or not \
                    numpy.allclose(frequency, transistor_frequency,
                                   rtol=1e-9, atol=1.0):
                raise SweepError(f"{shown(sparameters)} and the "
                                 f"model run hold other frequencies")
        except (SweepError, WrdataError) as failure:
            record.fail(f"{corner}: {failure}")
            continue
        pair = (network(frequency, s, f"model_{corner}"),
                network(transistor_frequency, transistor_s,
                        f"transistors_{corner}"))
        for item in pair:
            item.write_touchstone(filename=item.name, dir=OUTPUT)
        band = ((frequency >= model.BAND_LOW_HZ)
                & (frequency <= model.BAND_HIGH_HZ))
        errors = [float(numpy.max(numpy.abs(decibels(pair[0], entry)[band]
                                            - decibels(pair[1], entry)[band])))
                  for entry in PLOTTED.values()]
        record.add(f"{corner:<10} "
                   + " ".join(f"{error:7.3f}" for error in errors)
                   + f"  {shown(OUTPUT)}/{pair[0].name}.s2p, "
                   f"{pair[1].name}.s2p")
        networks[corner] = pair
    return networks


def plot_model_fit(networks, path):
    pyplot = load_pyplot()
    figure, axes = pyplot.subplots(1, 3, figsize=(8, 5), dpi=100,
                                   sharex=True)
    for corner, (modelled, transistors) in networks.items():
        inside = ((transistors.f >= PLOT_LOW_HZ)
                  & (transistors.f <= PLOT_HIGH_HZ))
        frequency = transistors.f[inside] / 1e9
        for axis, entry in zip(axes, PLOTTED.values()):
            axis.plot(frequency, decibels(transistors, entry)[inside],
                      color=colour(corner), linewidth=1.0, label=corner)
            axis.plot(frequency, decibels(modelled, entry)[inside],
                      color=colour(corner), linewidth=1.0, linestyle="--")
    for axis, name in zip(axes, PLOTTED):
        axis.axvspan(model.BAND_LOW_HZ / 1e9, model.BAND_HIGH_HZ / 1e9,
                     color="grey", alpha=0.12, linewidth=0)
        axis.set_title(name, fontsize=10)
        axis.set_xlabel("frequency (GHz)")
        axis.set_xlim(PLOT_LOW_HZ / 1e9, PLOT_HIGH_HZ / 1e9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("dB")
    axes[0].plot([], [], color="black", linewidth=1.0, label="transistors")
    axes[0].plot([], [], color="black", linewidth=1.0, linestyle="--",
                 label="model")
    axes[0].legend(fontsize=7, loc="lower center")
    figure.suptitle("pufstacklna model against transistors, fitted code, "
                    "band shaded", fontsize=11)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------------------

def dbm_label(dbm):
    return f"{'m' if dbm < 0 else 'p'}{abs(dbm):04.1f}"


def two_tone(record, corners, cards, supplies):
    """Tone and product powers per corner, pair and input power."""
    jobs = []
    for corner, path, code, folder, card in fitted_cards(record, corners,
                                                         cards, "two-tone"):
        record.add(card_line(corner, path, code, supplies[corner]))
        for low, high in TONE_PAIRS_HZ:
            for dbm in SWEEP_DBM:
                name = f"tones_{low / 1e6:.0f}mhz_{dbm_label(dbm)}dbm"
                deck = model_run(folder, name, card, supplies[corner],
                                  tone_ports(low, high, dbm),
                                  tone_run(f"{name}.dat"))
                jobs.append(((corner, low, high, dbm), deck,
                             lambda _, data=folder / f"{name}.dat", low=low,
                             high=high: read_tones(data, low, high)))

    results = run_all(jobs)
    sweeps = {}
    for (corner, low, high, dbm), value in results.items():
        if isinstance(value, Exception):
            record.fail(f"{corner} {low / 1e9:g} GHz {dbm:g} dBm: {value}")
            sweeps[(corner, low, high)] = None
            continue
        sweep = sweeps.setdefault((corner, low, high), [])
        if sweep is not None:
            sweep.append(dict(value, input_dbm=dbm))
    return sweeps


def read_tones(path, low, high):
    data = read_wrdata(path)
    return tone_powers(column(data, "time", path),
                       column(data, "v(rfout)", path),
                       low, high, TONE_START_S)


def write_two_tone_csv(sweeps, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "centre_ghz", "low_ghz", "high_ghz",
                         "input_dbm", "low_dbm", "high_dbm",
                         "lower_product_dbm", "upper_product_dbm"])
        for (corner, low, high), rows in sweeps.items():
            for row in rows or []:
                writer.writerow([corner, f"{(low + high) / 2e9:g}",
                                 f"{low / 1e9:g}", f"{high / 1e9:g}",
                                 f"{row['input_dbm']:g}"]
                                + [f"{row[name]:.4f}" for name in
                                   ("low", "high", "lower_product",
                                    "upper_product")])


def plot_two_tone(sweeps, intercepts, path):
    pyplot = load_pyplot()
    figure, (axis, edges) = pyplot.subplots(
        1, 2, figsize=(8, 5), dpi=100, gridspec_kw={"width_ratios": [3, 1]})
    low, high = TONE_PAIRS_HZ[0]
    corners = []
    for (corner, pair_low, _), rows in sweeps.items():
        if pair_low == low and rows and corner not in corners:
            corners.append(corner)
    for corner in corners:
        rows = sweeps[(corner, low, high)]
        lower, upper, worst = intercepts[(corner, low, high)]
        side = "lower" if lower <= upper else "upper"
        fundamental, product = SIDES[side]
        gain, offset = slope_lines(rows, side)
        inputs = numpy.array([row["input_dbm"] for row in rows])
        axis.plot(inputs, [row[fundamental] for row in rows], "o",
                  color=colour(corner), markersize=3,
                  label=f"{corner}, IIP3 {worst:.1f} dBm")
        axis.plot(inputs, [row[product] for row in rows], "s",
                  color=colour(corner), markersize=3, markerfacecolor="none")
        line = numpy.array([inputs[0], worst + 3.0])
        axis.plot(line, line + gain, color=colour(corner), linewidth=0.8)
        axis.plot(line, 3.0 * line + offset, color=colour(corner),
                  linewidth=0.8, linestyle="--")
        axis.plot([worst], [worst + gain], "x", color=colour(corner),
                  markersize=8)
    axis.plot([], [], "ko", markersize=3, label="fundamental, slope 1")
    axis.plot([], [], "ks", markersize=3, markerfacecolor="none",
              label="third-order product, slope 3")
    axis.plot([], [], "kx", label="IIP3")
    axis.set_xlabel("available input power per tone (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.set_title(f"{low / 1e9:g} and {high / 1e9:g} GHz, worse side",
                   fontsize=10)
    axis.axvspan(SWEEP_DBM[0], FIT_LIMIT_DBM, color="grey", alpha=0.12,
                 linewidth=0, label="fit points")
    axis.set_ylim(-140, 30)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")

    for corner in corners:
        points = [((pair_low + pair_high) / 2e9, value[2])
                  for (name, pair_low, pair_high), value in intercepts.items()
                  if name == corner]
        points.sort()
        edges.plot([point[0] for point in points],
                   [point[1] for point in points], "o-", color=colour(corner),
                   markersize=4, linewidth=0.8, label=corner)
    edges.set_xlabel("two-tone centre (GHz)")
    edges.set_ylabel("IIP3 (dBm)")
    edges.set_title("IIP3, worse side", fontsize=10)
    edges.grid(True, linewidth=0.3)
    figure.suptitle("pufstacklna model: two-tone sweep, 100 MHz spacing, "
                    "fitted code", fontsize=11)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Trim sweep
# ------------------------------------------------------------------------------

def read_trim(output):
    values = scalars(output, ["core_current", "s21_magnitude"])
    if not values["core_current"] > 0.0:
        raise SweepError(f"core current {values['core_current']:g} A is not "
                         f"positive")
    if not values["s21_magnitude"] > 0.0:
        raise SweepError(f"|S21| {values['s21_magnitude']:g} is not "
                         f"positive")
    return (20.0 * math.log10(values["s21_magnitude"]),
            values["core_current"])


def trim_sweep(record, corners, cards, supplies):
    """S21 at 6 GHz and core current per corner and code."""
    jobs = []
    fitted = {}
    for corner, path, parameters, code, folder in corner_cards(
            record, corners, cards, "trim-sweep"):
        fitted[corner] = code
        record.add(card_line(corner, path, fitted[corner], supplies[corner]))
        for code in CODES:
            card = folder / f"card_code{code:02d}.inc"
            model.write_card(card, card_for_code(parameters, code, path))
            deck = model_run(
                folder, f"trim_code{code:02d}", card, supplies[corner],
                SPARAMETER_PORTS,
                ["op", "let core_current = -i(vdd)", "print core_current",
                 f"sp lin 1 {TRIM_FREQUENCY_HZ:g} {TRIM_FREQUENCY_HZ:g}",
                 "let s21_magnitude = mag(s_2_1)", "print s21_magnitude"])
            jobs.append(((corner, code), deck, read_trim))
    results = run_all(jobs)
    return fitted, results


def write_trim_csv(results, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "code", "s21_db", "current_ma"])
        for (corner, code), value in results.items():
            if not isinstance(value, Exception):
                writer.writerow([corner, code, f"{value[0]:.4f}",
                                 f"{1e3 * value[1]:.4f}"])


def plot_trim(results, fitted, path):
    pyplot = load_pyplot()
    figure, (gain, current) = pyplot.subplots(1, 2, figsize=(8, 5), dpi=100,
                                              sharex=True)
    codes = list(CODES)
    for corner, code in fitted.items():
        decibels = [results[(corner, each)][0] for each in codes]
        milliamps = [1e3 * results[(corner, each)][1] for each in codes]
        for axis, values in ((gain, decibels), (current, milliamps)):
            axis.plot(codes, values, "o-", color=colour(corner),
                      markersize=3, linewidth=0.8, label=corner)
            axis.plot([code], [values[code]], "o", color=colour(corner),
                      markersize=8, markerfacecolor="none")
    current.axhline(1e3 * TARGET_A, color="grey", linestyle=":",
                    linewidth=1.0, label=f"target {1e3 * TARGET_A:g} mA")
    gain.plot([], [], "ko", markersize=8, markerfacecolor="none",
              label="fitted code")
    gain.set_ylabel(f"S21 at {TRIM_FREQUENCY_HZ / 1e9:g} GHz (dB)")
    current.set_ylabel("core current (mA)")
    for axis in (gain, current):
        axis.set_xlabel("trim code")
        axis.set_xticks(range(0, 16, 3))
        axis.set_xlim(-0.5, 15.5)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("pufstacklna model: S21 and core current against trim "
                    "code", fontsize=11)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

def colour(corner):
    return COLOURS.get(corner, "tab:orange")


def load_pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def run_model_fit(record, corners, cards, supplies):
    networks = model_fit(record, corners, cards, supplies)
    if record.failures:
        record.add("plot    not drawn: a corner failed")
        return
    path = DOC / "model_fit.png"
    plot_model_fit(networks, path)
    record.add(f"plot    {shown(path)}")


def run_two_tone(record, corners, cards, supplies):
    sweeps = two_tone(record, corners, cards, supplies)
    table = OUTPUT / "two_tone.csv"
    write_two_tone_csv(sweeps, table)

    record.add(f"tran    step {1e12 * TONE_STEP_S:g} ps to "
               f"{1e9 * TONE_STOP_S:g} ns, window of one spacing period from "
               f"{1e9 * TONE_START_S:g} ns, gear, reltol 1e-5")
    record.add("")
    record.add(f"IIP3 in dBm, swept, points from {SWEEP_DBM[0]:g} to "
               f"{FIT_LIMIT_DBM:g} dBm per tone")
    record.add(f"{'corner':<10} {'tones GHz':<10} {'lower':>7} {'upper':>7} "
               f"{'worse':>7}")
    intercepts = {}
    for key, rows in sweeps.items():
        corner, low, high = key
        tones = f"{low / 1e9:g}, {high / 1e9:g}"
        if rows is None:
            record.fail(f"{corner} {tones} GHz: no intercept, a point failed")
            continue
        try:
            intercepts[key] = sweep_intercepts(rows)
        except (SweepError, TwoToneError) as failure:
            record.fail(f"{corner} {tones} GHz: {failure}")
            continue
        record.add(f"{corner:<10} {tones:<10} "
                   + " ".join(f"{value:7.2f}" for value in intercepts[key]))

    record.add("")
    bench_comparison(record, cards, corners,
                     "model bench at -30 dBm, 4 and 4.1 GHz, one point, dBm",
                     "iip3_dbm", "iip3_transistor_dbm", 2)
    finish(record, table, DOC / "two_tone.png",
           lambda path: plot_two_tone(sweeps, intercepts, path))


def bench_comparison(record, cards, corners, title, model_name,
                     transistor_name, digits):
    """The model bench's own figure of model and transistors per corner."""
    record.add(title)
    record.add(f"{'corner':<10} {'model':>7} {'transistors':>12}")
    for corner in corners:
        try:
            figures = bench_figures(cards, corner,
                                    [model_name, transistor_name])
        except SweepError as failure:
            record.fail(str(failure))
            continue
        record.add(f"{corner:<10} {figures[model_name]:7.{digits}f} "
                   f"{figures[transistor_name]:12.{digits}f}")


def finish(record, table, path, plot):
    """Table line, then the plot unless a run or measurement failed."""
    record.add("")
    record.add(f"table   {shown(table)}")
    if record.failures:
        record.add("plot    not drawn: a run or measurement failed")
        return
    plot(path)
    record.add(f"plot    {shown(path)}")


def run_trim_sweep(record, corners, cards, supplies):
    fitted, results = trim_sweep(record, corners, cards, supplies)
    table = OUTPUT / "trim_sweep.csv"
    write_trim_csv(results, table)

    record.add("")
    record.add(f"S21 at {TRIM_FREQUENCY_HZ / 1e9:g} GHz in dB and core "
               f"current in mA, target {1e3 * TARGET_A:g} mA")
    record.add(f"{'corner':<10} {'code':>4} {'S21':>7} {'current':>8}")
    for (corner, code), value in results.items():
        if isinstance(value, Exception):
            record.fail(f"{corner} code {code}: {value}")
            continue
        mark = "  fitted" if code == fitted[corner] else ""
        record.add(f"{corner:<10} {code:4d} {value[0]:7.3f} "
                   f"{1e3 * value[1]:8.4f}{mark}")

    record.add("")
    bench_comparison(record, cards, list(fitted),
                     "model bench at the fitted code, S21 at 6 GHz in dB",
                     "s21_6ghz_model_db", "s21_6ghz_transistor_db", 3)
    finish(record, table, DOC / "trim_sweep.png",
           lambda path: plot_trim(results, fitted, path))


RUNNERS = {"model-fit": run_model_fit, "two-tone": run_two_tone,
           "trim-sweep": run_trim_sweep}

TITLES = {"model-fit":  "model against transistors, S-parameters",
          "two-tone":   "model two-tone sweep",
          "trim-sweep": "model S21 and core current against trim code"}


def today():
    result = subprocess.run(["date"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SweepError("date did not run")
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.sweeps",
        description="Sweeps of the behavioural model at the model bench's "
                    "corners; writes build/sweeps/TARGET.txt.")
    parser.add_argument("target", choices=TARGETS)
    parser.add_argument("--corner", default=",".join(CORNERS),
                        help="corners, with commas between them")
    parser.add_argument("--cards", default=str(CARDS),
                        help="model bench folder holding CORNER/lna_model.inc")
    arguments = parser.parse_args(argv)

    record = Record(arguments.target)
    start = time.monotonic()
    record.add(f"{arguments.target}  {TITLES[arguments.target]}")
    record.add("command python3 -m pufstacklna.sweeps "
               + " ".join(sys.argv[1:] if argv is None else argv))
    try:
        OUTPUT.mkdir(parents=True, exist_ok=True)
        record.add(f"date    {today()}")
        supplies = corner_supplies()
        corners = parse_corners(arguments.corner, supplies)
        record.add(f"corners {', '.join(corners)}")
        record.add(f"osdi    {shown(MODEL_OSDI)}")
        if not MODEL_OSDI.is_file():
            raise SweepError(f"{MODEL_OSDI} is missing; make model builds it")
        record.add(f"runs    {shown(OUTPUT / arguments.target)}"
                   f", at most {WORKERS} ngspice processes at once")
        RUNNERS[arguments.target](record, corners, Path(arguments.cards),
                                  supplies)
    except (SweepError, *FAILURES) as failure:
        record.fail(str(failure))
    # anything else still reaches the record
    except Exception as failure:
        record.fail(f"{type(failure).__name__}: {failure}")
    record.add("")
    record.add(f"time    {time.monotonic() - start:.1f} s")
    path = record.write(OUTPUT)
    print(f"sweeps: wrote {shown(path)}", file=sys.stderr)
    return record.status()


if __name__ == "__main__":
    sys.exit(main())
