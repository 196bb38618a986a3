# ==============================================================================
# layout_rules.py  latch-up tie distance and wide-line spacing
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (SG13G2 GDS numbers)
# ------------------------------------------------------------------------------

ACTIV        = (1, 0)
CONTACT      = (6, 0)
NSD_BLOCK    = (7, 21)
PSD          = (14, 0)
TRANSISTOR   = (26, 0)
NWELL        = (31, 0)
BURIED_LAYER = (32, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# LU.b: every part of an N+ area outside a well within this of a tie, um
TIE_DISTANCE = 20.0

# The tie distance is measured by growing each tie by a polygon inscribed in
# a circle; its sides fall short of the circle by at most 0.01 um.
CIRCLE_SIDES = 128

# (rule, layer, wider than, run above, least space), um
SPACING_RULES = (
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.0),
)

# places listed for each rule that fails
LISTED = 20


class RuleError(Exception):
    """A layout that cannot be read or measured."""


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    """Return (layout, top cell) of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}); name "
                            f"one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def microns(layout, value):
    return int(round(value / layout.dbu))


def box_text(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
            f"({box.right * scale:.3f}, {box.top * scale:.3f}) um")


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def circle(layout, radius):
    """Polygon inscribed in a circle of `radius` um, centred on the origin."""
    points = [db.Point(microns(layout, radius * math.cos(2 * math.pi * k
                                                       / CIRCLE_SIDES)),
                       microns(layout, radius * math.sin(2 * math.pi * k
                                                       / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def tie_distance(layout, cell, distance=TIE_DISTANCE):
    """Parts of N+ areas outside a well farther than `distance` from a tie.

    N+ is Activ without pSD or the nSD block; a tie is contacted pSD Activ.
    Both count only outside NWell and the buried layer, and the npn13G2's
    own diffusions (TRANS marker) are neither.
    """
    activ = region(layout, cell, ACTIV)
    wells = (region(layout, cell, NWELL) + region(layout, cell, BURIED_LAYER)
             + region(layout, cell, TRANSISTOR))
    wells.merge()
    psd = region(layout, cell, PSD)
    n_plus = activ - psd - region(layout, cell, NSD_BLOCK) - wells
    ties = ((activ & psd) - wells).interacting(region(layout, cell, CONTACT))

    reach = ties.minkowski_sum(circle(layout, distance)) if not ties.is_empty() \
        else db.Region()
    reach.merge()
    far = n_plus - reach
    return n_plus.count(), ties.count(), far


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def overlap_length(edge, edges):
    """Length of `edge` that lies on any of `edges`, in database units."""
    on = db.Edges([edge]) & edges
    return sum(piece.length() for piece in on.each())


def wide_spacing(layout, cell, layer, wider, run, space):
    """Edge pairs closer than `space` where a line wider than `wider` faces
    another shape over a parallel run above `run` (all in um)."""
    metal = region(layout, cell, METALS[layer])
    if metal.is_empty():
        return 0, []
    half = microns(layout, wider) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return metal.count(), []
    wide_edges = wide.edges()
    run_dbu = microns(layout, run)

    close = metal.space_check(microns(layout, space), False,
                              db.Region.Projection, None, run_dbu + 1, None)
    found = []
    for pair in close.each():
        if max(overlap_length(pair.first, wide_edges),
               overlap_length(pair.second, wide_edges)) > run_dbu:
            found.append(pair)
    return metal.count(), found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(path, cell_name=None):
    """Measure every rule and return (lines of report, failures)."""
    layout, cell = load(path, cell_name)
    lines = [f"layout {path}, cell {cell.name}, "
             f"{box_text(layout, cell.bbox())}"]
    failures = 0

    n_areas, n_ties, far = tie_distance(layout, cell)
    if n_areas and not n_ties:
        lines.append(f"LU.b: {n_areas} N+ areas and no substrate tie")
        failures += 1
    elif far.is_empty():
        lines.append(f"LU.b: met, {n_areas} N+ areas within "
                     f"{TIE_DISTANCE:g} um of {n_ties} ties")
    else:
        lines.append(f"LU.b: {far.count()} parts of N+ areas farther than "
                     f"{TIE_DISTANCE:g} um from a tie")
        lines += [f"  {box_text(layout, piece.bbox())}"
                  for piece in list(far.each())[:LISTED]]
        failures += 1

    for rule, layer, wider, run, space in SPACING_RULES:
        shapes, found = wide_spacing(layout, cell, layer, wider, run, space)
        if not shapes:
            lines.append(f"{rule}: no {layer} shapes")
        elif not found:
            lines.append(f"{rule}: met on {shapes} {layer} shapes")
        else:
            lines.append(f"{rule}: {len(found)} places where a {layer} line "
                         f"wider than {wider:g} um lies under {space:g} um "
                         f"from another over more than {run:g} um")
            lines += [f"  {box_text(layout, pair.bbox())}, "
                      f"{pair.distance() * layout.dbu:.3f} um"
                      for pair in found[:LISTED]]
            failures += 1
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.layout_rules",
        description="Measure LU.b and the wide-line spacing rules on a GDS "
                    "file. Exits 1 on any violation, 2 when the layout "
                    "cannot be read.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    arguments = parser.parse_args(argv)
    try:
        lines, failures = measure(arguments.gds, arguments.cell)
    except RuleError as failure:
        print(f"layout_rules: {failure}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"layout_rules: {failures} rules violated" if failures
          else "layout_rules: every rule met")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
