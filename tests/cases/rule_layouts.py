# ==============================================================================
# rule_layouts.py  small GDS cases for the layout rule script
# ==============================================================================
# Writes one GDS file a case at test time; no GDS is committed. Each case is
# a name, the shapes as (layer, box in um), and the rules it must violate.

from pathlib import Path

import klayout.db as db

from pufstacklna.layout_rules import ACTIV, CONTACT, METALS, NWELL, PSD

METAL1    = METALS["Metal1"]
METAL3    = METALS["Metal3"]
TOPMETAL2 = METALS["TopMetal2"]


def tie(x, y):
    """A 1 um substrate tie with its contact, lower left at (x, y)."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1,
                                                  y + 1.1)),
            (CONTACT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def n_plus(x, y):
    """A 1 um N+ area, lower left at (x, y)."""
    return [(ACTIV, (x, y, x + 1, y + 1))]


def pair(layer, wide, narrow, gap, run, wide_first=True):
    """A line `wide` across and a line `narrow` across, `gap` apart, facing
    each other over `run`; the wide one is 2 um longer on each side."""
    wide_box = (layer, (-2.0, 0.0, run + 2.0, wide))
    narrow_box = (layer, (0.0, wide + gap, run, wide + gap + narrow))
    return [wide_box, narrow_box] if wide_first else [narrow_box, wide_box]


# name, shapes, rules violated
CASES = [
    # Metal1, wider than 0.3 um: 0.22 um over a run above 1 um
    ("m1_inside",          pair(METAL1, 0.5, 0.2, 0.221, 5.0), []),
    ("m1_outside",         pair(METAL1, 0.5, 0.2, 0.219, 5.0), ["M1.e"]),
    ("m1_outside_swapped", pair(METAL1, 0.5, 0.2, 0.219, 5.0, False),
     ["M1.e"]),
    ("m1_narrow_lines",    pair(METAL1, 0.29, 0.2, 0.19, 5.0), []),
    ("m1_short_run",       pair(METAL1, 0.5, 0.2, 0.20, 0.95), []),
    ("m1_long_run",        pair(METAL1, 0.5, 0.2, 0.20, 1.05), ["M1.e"]),
    # Metal3, wider than 10 um with a run above 10 um: 0.6 um
    ("m3_wide_inside",     pair(METAL3, 10.5, 10.5, 0.61, 12.0), []),
    ("m3_wide_outside",    pair(METAL3, 10.5, 10.5, 0.59, 12.0), ["M3.f"]),
    ("m3_wide_short_run",  pair(METAL3, 10.5, 10.5, 0.59, 9.5), []),
    # TopMetal2, wider than 5 um with a run above 50 um: 5 um
    ("tm2_inside",         pair(TOPMETAL2, 5.5, 5.5, 5.01, 60.0), []),
    ("tm2_outside",        pair(TOPMETAL2, 5.5, 5.5, 4.99, 60.0),
     ["TM2.bR"]),
    # LU.b: every part of an N+ area within 20 um of a tie; the far corner
    # (0, 0) of the N+ area sets the distance
    ("tie_inside",         n_plus(0, 0) + tie(19.9, 0), []),
    ("tie_outside",        n_plus(0, 0) + tie(20.1, 0), ["LU.b"]),
    ("tie_diagonal",       n_plus(0, 0) + tie(14.1, 14.1), []),
    ("tie_diagonal_far",   n_plus(0, 0) + tie(14.2, 14.2), ["LU.b"]),
    ("tie_in_well",        n_plus(0, 0) + tie(5, 0)
     + [(NWELL, (4, -1, 7, 2))], ["LU.b"]),
    ("n_plus_in_well",     n_plus(0, 0) + [(NWELL, (-1, -1, 2, 2))]
     + tie(40, 0), []),
    ("no_tie",             n_plus(0, 0), ["LU.b"]),
]


def write(name, shapes, folder):
    """Write case `name` as folder/NAME.gds with top cell `top`."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(*box))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path
