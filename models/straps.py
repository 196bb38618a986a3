#!/usr/bin/env python3
# ==============================================================================
# straps.py  RF strap inductance and band resistance of the core
# ==============================================================================
"""Write models/straps.sp, the bench model of the core's RF straps.

No extraction here gives inductance, so each RF strap of the drawn core
(layout/lna_core.py) is listed below with its drawn length, width and layer,
and its partial inductance is estimated as a straight strip (Grover,
Inductance Calculations):

    L = 0.2 l [ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)] nH, l, w, t in mm.

A band tapped evenly by n devices carries a falling current from its feed;
the model takes each arm's partial inductance weighted by the mean square of
its current, which is about a third for an end-fed band and about a sixth of
the half's for a centre-fed one (kit notes, section 4).

Magic gives no resistance to the wires that touch an npn13G2: on `rc` each
npn row's terminals join their net's root node (kit notes, section 4). A
strap marked npn=True carries that resistance here, from the kit's sheet
resistance and the same weighting, which gives the band's loss and thermal
noise at the devices' mean: about a third of an end-fed band's end-to-end
value and a twelfth of a centre-fed one's. A band drawn on two or three
layers joined at every device takes them in parallel, each at its own width;
its inductance keeps the named layer's width and thickness. Where a tab of
another net crosses the band, or its widths change, a section gives the
cross-section over that stretch, and the resistance is the integral of the
resistance per length times the square of the current along the band.
Every other wire has its resistance from `rc`.

The straps sit between each coil and the core port it reaches, in the
subcircuit `straps`, each band's resistor after its inductor. Each coil in
circuit/lna.sp and circuit/match.sp is written as its tuned value times the
parameter coil_<coil>, the part its straps leave, so that coil and straps
keep the inductance the ladder and loads were tuned for, and a slip in a
tuned value slips the coil alike. Run `python3 models/straps.py` after any
change of the table; `--out PATH` writes elsewhere.
"""

import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "models" / "straps.sp"

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------
# Metal thickness, um: CONDUCTOR lines of the kit's typical stack,
# $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf.
THICKNESS_UM = {
    "Metal1":    0.42,
    "Metal2":    0.49,
    "Metal3":    0.49,
    "Metal4":    0.49,
    "Metal5":    0.49,
    "TopMetal1": 2.0,
    "TopMetal2": 3.0,
}

# ------------------------------------------------------------------------------
# Ports and coils
# ------------------------------------------------------------------------------
# The subcircuit's terminal pairs, in order: the core port, then the node
# where the coil ends (PORT + "STRAP" in circuit/lna.sp).
PORTS = ["VB1", "B1", "E1", "C1", "X", "CP", "B2", "E2", "PK", "C3", "VC3F",
         "E3", "E3FEED", "RFOUT"]

# Coils that end on a core port, with the file that holds each.
COILS = {
    "l2":  "circuit/match.sp",
    "lg":  "circuit/lna.sp",
    "le":  "circuit/lna.sp",
    "lc1": "circuit/lna.sp",
    "ls2": "circuit/lna.sp",
    "le2": "circuit/lna.sp",
    "lpk": "circuit/lna.sp",
    "lc3": "circuit/lna.sp",
    "le3": "circuit/lna.sp",
}

# Sheet resistance, mohm/sq: Magic's typical extraction (kit notes,
# section 4).
SHEET_MOHM = {
    "Metal1":    110.0,
    "Metal2":    88.0,
    "Metal3":    88.0,
    "Metal4":    88.0,
    "Metal5":    88.0,
    "TopMetal1": 18.0,
    "TopMetal2": 11.0,
}

SHARE_AIM = 0.10            # of the coil, each strap


class StrapError(ValueError):
    """A strap table or a coil line that cannot give the model."""


@dataclass(frozen=True)
class Strap:
    """One straight piece of an RF strap.

    port: core port it sits at, None for a strap inside the core.
    coils: coils it adds to. taps: None for a plain run, else the number of
    devices (or contacts) tapping the band evenly. feed: "end", "centre",
    or for a band the feed's distance from the band's start in um. current:
    share of the port's current the piece carries. npn: True for a band
    that npn13G2 terminals touch, which alone gets a resistor. parallel:
    None, a second layer under the strap at its width, or a tuple of
    (layer, width um) pairs, joined to it along its length. sections: a
    tuple of (start um, end um, ((layer, width um), ...)), stretches from
    the band's start where that cross-section, and no other, carries the
    current. note: where it lies; the reason for a strap not placed or
    above SHARE_AIM of its coil.
    """
    name: str
    port: object
    coils: tuple
    layer: str
    length_um: float
    width_um: float
    taps: object = None
    feed: object = "end"
    current: float = 1.0
    npn: bool = False
    parallel: object = None
    sections: tuple = ()
    note: str = ""


# ==============================================================================
# Table
# ==============================================================================
# Drawn core of layout/lna_core.py: lengths from the port label to the far
# end (core coordinates in um). Pieces of one port are in series, from the
# coil towards the devices. Capacitor tabs (TopMetal1, 5 um) and via risers
# add under 3 pH each and are left out.
STRAPS = [
    # ---- VB1: L2 lands on a pad over xcap1b, joined to xcap1a and xcap1c -------
    Strap("vb1_plates", "VB1", ("l2",), "TopMetal2", 158.0, 8.0, taps=3, feed="centre",
          note="the three 25 pF plates joined on 8 um TopMetal2 over TopVia2 arrays"),
    # ---- Q1: ports at the row's centre, x 74 to 104 ------------------------------
    Strap("b1_tab", "B1", ("lg",), "TopMetal1", 6.3, 5.0,
          note="pad on xcbe's tab up to the base band"),
    Strap("b1_band", "B1", ("lg",), "Metal3", 146.3, 2.7, taps=6, feed=59.5, npn=True,
          sections=((63.175, 82.775, (("Metal3", 2.3),)),),
          note="Q1's base band, fed at x 74; 2.3 um between the VB1 diodes"),
    Strap("e1_band", "E1", ("le",), "TopMetal1", 146.3, 4.4, taps=6, feed="centre", npn=True,
          parallel=(("Metal5", 1.5), ("Metal4", 1.5)),
          sections=((55.335, 63.615, (("TopMetal1", 2.86), ("Metal5", 1.5), ("Metal4", 1.5))),
                    (84.925, 94.025, (("Metal5", 4.8), ("Metal4", 4.15)))),
          note="Q1's emitter band, TopMetal1 over Metal5 over Metal4, fed at its centre; "
               "TopMetal1 raised over B1's tab and cut at C1's"),
    Strap("c1_band", "C1", ("lc1",), "Metal3", 146.3, 6.5, taps=6, feed=89.5, npn=True,
          note="Q1's collector band, fed at x 104"),
    # ---- node X: Lc1 and Le2 to the bypass Cbyp --------------------------------
    Strap("x_strap", "X", ("lc1", "le2"), "Metal3", 74.4, 4.0, feed="centre",
          note="pad between the xcbypa and xcbypb tabs at their near ends, x 61.6 "
               "and 136, on Metal2 to Metal5"),
    # ---- Q2 --------------------------------------------------------------------
    Strap("cp_tongue", "CP", ("ls2",), "Metal5", 5.0, 6.0,
          note="xccpl's bottom plate out to the pad"),
    Strap("b2_band", "B2", ("ls2",), "Metal3", 136.0, 4.0, taps=6, feed=79.0, npn=True,
          note="Q2's base band, fed at x 250"),
    Strap("e2_band", "E2", ("le2",), "TopMetal1", 129.3, 4.4, taps=6, feed="centre", npn=True,
          parallel=(("Metal5", 1.5), ("Metal4", 1.5)),
          sections=((0.0, 2.315, (("Metal5", 1.5), ("Metal4", 1.5))),
                    (46.265, 54.545, (("Metal5", 4.8), ("Metal4", 4.15))),
                    (74.425, 83.525, (("TopMetal1", 3.25), ("Metal5", 1.5), ("Metal4", 1.5))),
                    (107.945, 116.225, (("Metal5", 4.8), ("Metal4", 4.15)))),
          note="Q2's emitter band, TopMetal1 over Metal5 over Metal4, fed at its centre; "
               "TopMetal1 cut at the C2 tabs and raised over B2's pad"),
    Strap("pk_head", "PK", ("lpk",), "Metal1", 23.96, 0.3, taps=24, feed="centre",
          note="rpk's head under its 24 um pad, contacted along its width"),
    # ---- Q3 and the output -----------------------------------------------------
    Strap("c3_band", "C3", ("lc3",), "Metal3", 56.2, 3.0, taps=3, feed=49.0, npn=True,
          note="Q3's collector band, fed at x 368"),
    Strap("vc3f_top", "VC3F", ("lc3",), "TopMetal1", 41.0, 5.0,
          note="pad along the strip's top edge to the right column"),
    Strap("vc3f_column", "VC3F", ("lc3",), "TopMetal1", 96.0, 5.0,
          note="down the right column to xrfeed; VC3F's capacitors lie in the supply "
               "and bias rows"),
    Strap("vc3f_plates", "VC3F", ("lc3",), "TopMetal1", 123.0, 30.0, taps=3, feed="end",
          note="xcvc3c, xcvc3b and xcvc3a joined by TopMetal1 bridges"),
    Strap("e3_band", "E3", ("le3",), "Metal4", 56.2, 1.5, taps=3, feed="centre", npn=True,
          note="Q3's emitter band, pad at its centre; the Metal5 plate over x 319 to "
               "362 joins it at x 327 and 347 only and is left out"),
    Strap("e3feed_head", "E3FEED", ("le3",), "Metal4", 2.0, 4.0,
          note="pad on re3's head; the floor devices are off in the band"),
    Strap("rfout_tongue", "RFOUT", (), "Metal5", 15.0, 5.0,
          note="xcout's bottom plate out to the pad, in series with the load"),
    # ---- inside the core, between two devices: not placed ----------------------
    Strap("xcbe_top", None, (), "TopMetal1", 12.0, 5.0,
          note="Q1's base band down to xcbe, in series with xcbe's 0.35 pF"),
    Strap("xcbe_bottom", None, (), "Metal5", 12.0, 6.3,
          note="xcbe's bottom plate up to Q1's emitter plate, in series with xcbe"),
    Strap("xccpl_top", None, (), "TopMetal1", 19.6, 5.0,
          note="Q1's collector band to xccpl, in series with xccpl"),
    Strap("c2_band", None, (), "Metal3", 129.3, 3.0, taps=6, feed="centre", npn=True,
          note="Q2's collector band to the Cc3 tabs at x 221 and 283, "
               "taken as centre-fed; C2 is no port"),
    Strap("cc3_tabs", None, (), "TopMetal1", 19.6, 5.0, current=0.5,
          note="Q2's collector band to xcc3a and xcc3b, two tabs"),
    Strap("cc3_feed", None, (), "Metal5", 50.0, 6.5,
          note="xcc3b's bottom plate along the channel to Q3's centre, in series with "
               "Q3's input"),
    Strap("cc3_riser", None, (), "Metal5", 12.0, 14.0,
          note="up the 14 um feed to Q3's emitter plate at its centre"),
    Strap("xcout_top", None, (), "TopMetal1", 19.6, 5.0,
          note="Q3's collector band to xcout, in series with the output"),
]


# ==============================================================================
# Inductance
# ==============================================================================

def partial_inductance_nh(length_um, width_um, thickness_um):
    """Partial self-inductance of a straight strip (Grover), nH."""
    length = length_um * 1e-3
    section = (width_um + thickness_um) * 1e-3
    return 0.2 * length * (math.log(2.0 * length / section) + 0.5
                           + section / (3.0 * length))


def arm_current_square(distances, taps):
    """Mean square of an arm's current over its length, as a share of the
    band's: distances are the arm's taps from the feed, the last item the
    arm's length; each tap draws 1/taps of the band's current."""
    *points, length = distances
    total, start, beyond = 0.0, 0.0, len(points)
    for point in points + [length]:
        total += (point - start) * (beyond / taps) ** 2
        start = point
        beyond -= 1
    return total / length


def arms(strap):
    """(length um, weight) of each arm from the strap's feed: the weight is
    the mean square of the arm's current as a share of the strap's, times
    the square of the strap's share of the port current."""
    check(strap)
    length = strap.length_um
    if strap.taps is None:
        if strap.feed == "end":
            pieces = [(length, 1.0)]
        else:
            # two halves in parallel, each to a load at its end
            pieces = [(length / 2, 0.25), (length / 2, 0.25)]
    else:
        feed = {"end": 0.0, "centre": length / 2}.get(strap.feed, strap.feed)
        taps = [(index + 0.5) * length / strap.taps for index in range(strap.taps)]
        pieces = []
        for arm, points in ((feed, [feed - tap for tap in taps if tap < feed]),
                            (length - feed, [tap - feed for tap in taps if tap > feed])):
            if arm > 0.0:
                pieces.append((arm, arm_current_square(sorted(points) + [arm], strap.taps)))
    return [(arm, weight * strap.current ** 2) for arm, weight in pieces]


def strap_inductance_nh(strap):
    """Inductance the strap adds from its feed to its load or the devices'
    mean, nH."""
    pieces = arms(strap)
    thickness = THICKNESS_UM[strap.layer]
    return sum(partial_inductance_nh(arm, strap.width_um, thickness) * weight
               for arm, weight in pieces)


def cross_section(strap):
    """The band's (layer, width um) pairs in parallel, the named layer first."""
    pairs = [(strap.layer, strap.width_um)]
    if isinstance(strap.parallel, str):
        pairs.append((strap.parallel, strap.width_um))
    elif strap.parallel is not None:
        pairs.extend(strap.parallel)
    return pairs


def resistance_per_um(pairs):
    """Resistance per length of layers in parallel, mohm/um."""
    return 1.0 / sum(width / SHEET_MOHM[layer] for layer, width in pairs)


def sheet_resistance_mohm(strap):
    """Sheet resistance of the strap's layers in parallel over its width,
    mohm/sq."""
    check(strap)
    return resistance_per_um(cross_section(strap)) * strap.width_um


def current_profile(strap):
    """(start um, end um, share of the port current) along the strap, from
    its start: a band's current falls by 1/taps at each device beyond the
    feed; a centre-fed run carries half its current each way."""
    check(strap)
    length = strap.length_um
    if strap.taps is None:
        share = 1.0 if strap.feed == "end" else 0.5
        return [(0.0, length, share * strap.current)]
    feed = {"end": 0.0, "centre": length / 2}.get(strap.feed, strap.feed)
    taps = [(index + 0.5) * length / strap.taps for index in range(strap.taps)]
    points = sorted({0.0, feed, length} | set(taps))
    profile = []
    for start, end in zip(points, points[1:]):
        middle = (start + end) / 2
        if middle < feed:
            beyond = sum(1 for tap in taps if tap < middle)
        else:
            beyond = sum(1 for tap in taps if tap > middle)
        profile.append((start, end, beyond / strap.taps * strap.current))
    return profile


def strap_resistance_ohm(strap):
    """Resistance of the strap from its feed to its load or the devices'
    mean, with the weighting of its inductance: the integral of the
    resistance per length times the square of the current share, ohm."""
    check(strap)
    main = resistance_per_um(cross_section(strap))
    edges = {0.0, strap.length_um}
    for start, end, _ in strap.sections:
        edges |= {start, end}
    total = 0.0
    for start, end, share in current_profile(strap):
        cuts = sorted(edge for edge in edges | {start, end} if start <= edge <= end)
        for low, high in zip(cuts, cuts[1:]):
            middle = (low + high) / 2
            per_um = next((resistance_per_um(pairs) for first, last, pairs in strap.sections
                           if first <= middle <= last), main)
            total += per_um * 1e-3 * (high - low) * share ** 2
    return total


# ==============================================================================
# Checks
# ==============================================================================

def positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0.0)


def check(strap):
    """Refuse an entry that cannot be a drawn strap."""
    where = f"strap {strap.name!r}"
    if not (isinstance(strap.name, str) and re.fullmatch(r"[a-z][a-z0-9_]*", strap.name)):
        raise StrapError(f"{where}: name must be a lower-case word")
    if strap.port is not None and strap.port not in PORTS:
        raise StrapError(f"{where}: unknown port {strap.port!r}")
    if not isinstance(strap.coils, tuple) or any(coil not in COILS for coil in strap.coils):
        raise StrapError(f"{where}: coils {strap.coils!r} are not all of {sorted(COILS)}")
    if strap.port is None and strap.coils:
        raise StrapError(f"{where}: a strap not placed adds to no coil")
    if strap.layer not in THICKNESS_UM:
        raise StrapError(f"{where}: unknown layer {strap.layer!r}")
    if strap.layer not in SHEET_MOHM:
        raise StrapError(f"{where}: no sheet resistance for {strap.layer!r}")
    if isinstance(strap.parallel, str):
        if strap.parallel not in SHEET_MOHM or strap.parallel == strap.layer:
            raise StrapError(f"{where}: parallel layer {strap.parallel!r} is no other layer "
                             f"with a sheet resistance")
    elif strap.parallel is not None:
        if not isinstance(strap.parallel, tuple) or not strap.parallel:
            raise StrapError(f"{where}: parallel {strap.parallel!r} is no layer and no "
                             f"tuple of (layer, width) pairs")
        check_pairs(where, "parallel", strap.parallel)
        named = [strap.layer] + [pair[0] for pair in strap.parallel]
        if len(set(named)) != len(named):
            raise StrapError(f"{where}: parallel {strap.parallel!r} repeats a layer")
    if not isinstance(strap.sections, tuple):
        raise StrapError(f"{where}: sections {strap.sections!r} is no tuple")
    last = 0.0
    for section in strap.sections:
        if not (isinstance(section, tuple) and len(section) == 3):
            raise StrapError(f"{where}: section {section!r} is no (start, end, pairs)")
        start, end, pairs = section
        if not (all(isinstance(value, (int, float)) and not isinstance(value, bool)
                    and math.isfinite(value) for value in (start, end))
                and last <= start < end <= strap.length_um):
            raise StrapError(f"{where}: section {start!r} to {end!r} um is not on the band, "
                             f"in order and apart")
        if not isinstance(pairs, tuple) or not pairs:
            raise StrapError(f"{where}: section at {start!r} um has no layers")
        check_pairs(where, "section", pairs)
        if len({pair[0] for pair in pairs}) != len(pairs):
            raise StrapError(f"{where}: section at {start!r} um repeats a layer")
        last = end
    if not isinstance(strap.npn, bool):
        raise StrapError(f"{where}: npn {strap.npn!r} is not True or False")
    if not positive(strap.length_um):
        raise StrapError(f"{where}: length {strap.length_um!r} um is not positive")
    if not positive(strap.width_um):
        raise StrapError(f"{where}: width {strap.width_um!r} um is not positive")
    if strap.taps is not None and not (isinstance(strap.taps, int)
                                       and not isinstance(strap.taps, bool)
                                       and strap.taps >= 1):
        raise StrapError(f"{where}: taps {strap.taps!r} is not a count of devices")
    if strap.feed not in ("end", "centre"):
        if strap.taps is None:
            raise StrapError(f"{where}: a plain run is fed at its end or centre")
        if not (isinstance(strap.feed, (int, float)) and not isinstance(strap.feed, bool)
                and math.isfinite(strap.feed) and 0.0 <= strap.feed <= strap.length_um):
            raise StrapError(f"{where}: feed {strap.feed!r} is not on the band")
    if not (positive(strap.current) and strap.current <= 1.0):
        raise StrapError(f"{where}: current share {strap.current!r} is not in (0, 1]")
    if not isinstance(strap.note, str) or (strap.port is None and not strap.note.strip()):
        raise StrapError(f"{where}: a strap not placed needs its reason")


def check_pairs(where, field, pairs):
    for pair in pairs:
        if not (isinstance(pair, tuple) and len(pair) == 2 and pair[0] in SHEET_MOHM
                and positive(pair[1])):
            raise StrapError(f"{where}: {field} {pair!r} is no (layer with a sheet "
                             f"resistance, positive width um)")


def check_table(straps):
    names = [strap.name for strap in straps]
    for strap in straps:
        check(strap)
        if names.count(strap.name) > 1:
            raise StrapError(f"strap {strap.name!r} is listed twice")
    missing = [port for port in PORTS if not any(strap.port == port for strap in straps)]
    if missing:
        raise StrapError(f"no strap for port {', '.join(missing)}")


# ==============================================================================
# Coils
# ==============================================================================
COIL_LINE = re.compile(r"^x(\w+)\s+\S+\s+\S+\s+coil\s+ind=\{(\S+?)n\*coil_(\w+)\}\s*$")


def coil_values(root):
    """Tuned value of each coil, nH, from its line `xNAME A B coil
    ind={VALUEn*coil_NAME}`."""
    values = {}
    for coil, name in COILS.items():
        found = []
        for line in (root / name).read_text().splitlines():
            match = COIL_LINE.match(line.strip())
            if match and match.group(1) == coil:
                if match.group(3) != coil:
                    raise StrapError(f"{name}: x{coil} takes coil_{match.group(3)}")
                found.append(match.group(2))
        if len(found) != 1:
            raise StrapError(f"{name}: no single line x{coil} ... coil "
                             f"ind={{VALUEn*coil_{coil}}}")
        try:
            value = float(found[0])
        except ValueError:
            raise StrapError(f"{name}: x{coil} value {found[0]!r}n is no number") from None
        if not positive(value):
            raise StrapError(f"{name}: x{coil} value {value} nH is not positive")
        values[coil] = value
    return values


# ==============================================================================
# Model
# ==============================================================================

def picohenry(value_nh):
    """The value as the deck writes it, pH to 0.01."""
    return round(value_nh * 1e3, 2)


def ohm(value):
    """The value as the deck writes it, ohm to 0.1 mohm."""
    return round(value, 4)


def render(straps=STRAPS, root=ROOT):
    """The text of models/straps.sp."""
    check_table(straps)
    coils = coil_values(root)
    values = {strap.name: picohenry(strap_inductance_nh(strap)) for strap in straps}
    resistances = {strap.name: ohm(strap_resistance_ohm(strap)) for strap in straps
                   if strap.npn}
    totals = {coil: sum(values[strap.name] for strap in straps if coil in strap.coils)
              for coil in COILS}
    for coil, total in totals.items():
        if total >= coils[coil] * 1e3:
            raise StrapError(f"straps of {coil} ({total:.2f} pH) reach its "
                             f"{coils[coil]} nH")

    def share(strap, coil):
        return values[strap.name] / (coils[coil] * 1e3)

    above = [(strap, coil) for strap in straps for coil in strap.coils
             if share(strap, coil) > SHARE_AIM]
    for strap, coil in above:
        if not strap.note.strip():
            raise StrapError(f"strap {strap.name!r} is above {SHARE_AIM:.0%} of "
                             f"{coil} and needs its reason")

    rule = "* " + "=" * 78
    line = "* " + "-" * 78
    out = [rule,
           "* straps.sp  RF strap inductance and band resistance of the core",
           rule,
           "* Generated by models/straps.py from its table, which is the one place to",
           "* edit; run `python3 models/straps.py` again after any change.",
           "* Partial inductance of each strap from its drawn length, width and layer",
           "* (Grover's straight strip, metal thickness from the kit's sg13g2_typ.itf);",
           "* bands weighted by their tapped current. Resistance only for the bands",
           "* that npn13G2 terminals touch, which Magic's extraction leaves without",
           "* resistors: sheet resistance of Magic's typical extraction, the same",
           "* weighting. The extraction with resistance (rc) gives every other wire's.",
           "",
           line,
           "* Part of each coil's tuned value left to the coil, 1 - straps / tuned",
           line,
           "* A coil is written ind={TUNEDn*coil_NAME} in circuit/lna.sp and match.sp."]
    for coil in COILS:
        members = [strap.name for strap in straps if coil in strap.coils]
        text = ", ".join(members) if members else "no strap"
        part = 1.0 - totals[coil] / (coils[coil] * 1e3)
        out.append(f".param coil_{coil} = {part:.6f} ; {totals[coil]:.2f} pH of "
                   f"{coils[coil]:g} nH, {text}")
    if above:
        out += ["", f"* Above {SHARE_AIM:.0%} of their coil:"]
        for strap, coil in above:
            out += comment(f"{strap.name} {share(strap, coil):.1%} of {coil}: {strap.note}",
                           "*   ")

    placed = [strap for strap in straps if strap.port is not None]
    pins = [f"{port} {port}STRAP" for port in PORTS]
    out += ["", line,
            "* Straps at the core ports: the core port, then the coil's end",
            line,
            ".subckt straps " + " ".join(pins[:4])]
    out += ["+ " + " ".join(pins[index:index + 4]) for index in range(4, len(pins), 4)]
    for port in PORTS:
        pieces = [strap for strap in placed if strap.port == port]
        elements = []
        for strap in pieces:
            shares = ", ".join(f"{share(strap, coil):.1%} of {coil}" for coil in strap.coils)
            elements.append((f"l{strap.name}", f"{values[strap.name]:.2f}p",
                             f"{describe(strap)}; {shares or 'no coil'}"))
            if strap.npn:
                # in series with its inductor, towards the port
                elements.append((f"r{strap.name}", f"{resistances[strap.name]:.4f}",
                                 f"{layers(strap)} {sheet_resistance_mohm(strap):g} mohm/sq, "
                                 f"tap weighted; npn13G2 band, not extracted"))
        nodes = [f"{port}STRAP"] + [f"{port}_{index}" for index in range(1, len(elements))]
        nodes.append(port)
        out.append(f"* {port}")
        for index, (name, value, text) in enumerate(elements):
            out.append(f"{name} {nodes[index]} {nodes[index + 1]} {value} ; {text}")
    out += [".ends straps", "",
            line,
            "* Not placed: inside the core between two devices, no port to hold them",
            line]
    for strap in straps:
        if strap.port is None:
            value = f"{values[strap.name]:.2f} pH"
            if strap.npn:
                value += f" and {resistances[strap.name]:.4f} ohm"
            out += comment(f"{strap.name} {value}, {describe(strap)}: {strap.note}", "* ")
    return "\n".join(out) + "\n"


def comment(text, indent):
    """A comment wrapped to 80 columns."""
    return textwrap.wrap(text, 80, initial_indent=indent,
                         subsequent_indent="*" + " " * (len(indent) + 1))


def layers(strap):
    if strap.parallel is None:
        return strap.layer
    if isinstance(strap.parallel, str):
        return f"{strap.layer} over {strap.parallel}"
    under = " over ".join(f"{layer} {width:g}" for layer, width in strap.parallel)
    return f"{strap.layer} over {under}"


def describe(strap):
    text = f"{layers(strap)} {strap.length_um:g} x {strap.width_um:g} um, "
    if strap.taps is None:
        text += f"{strap.feed}-fed run"
    elif strap.feed in ("end", "centre"):
        text += f"{strap.feed}-fed band of {strap.taps}"
    else:
        text += f"band of {strap.taps} fed at {strap.feed:g} um"
    if strap.current != 1.0:
        text += f", {strap.current:g} of the current"
    if strap.sections:
        count = len(strap.sections)
        text += f", {count} section{'s' if count > 1 else ''}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        text = render()
    except (StrapError, OSError) as error:
        print(f"straps.py: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
