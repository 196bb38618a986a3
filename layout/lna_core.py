# ==============================================================================
# lna_core.py  drawn core from the kit's KLayout PCells
# ==============================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r
# layout/lna_core.py -rd out=build/gds/lna_core.gds (make layout).
# One function per block; every device's size is written where it is placed,
# as in circuit/*.sp, and every strap and via array that carries a branch
# current is drawn with that current (mA), which canvas.py checks against the
# kit's limits. Lengths in um, currents at the nominal code, tt.

import os
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import STRAPS, Canvas, check_cuts, snap  # noqa: E402

# ------------------------------------------------------------------------------
# Rows of small devices
# ------------------------------------------------------------------------------
RAIL_BOTTOM = -2.9          # tie rail under a device row
RAIL_TOP    = -1.0
TIE_Y       = -2.45         # tie Activ, 1 um tall
WIRE        = 0.4           # bus width on Metal3 and straps on Metal4


def interleave(counts):
    """Evenly spread groups along a row: [(group, count), ...] -> list."""
    keyed = []
    for order, (group, count) in enumerate(counts):
        for index in range(count):
            keyed.append(((index + 0.5) / count, order, group))
    return [group for _, _, group in sorted(keyed)]


def tie_rail(canvas, x1, x2, kind):
    """Metal1 rail from x1 to x2 with ptap1 or ntap1 ties under it."""
    canvas.rect("Metal1", x1, RAIL_BOTTOM, x2, RAIL_TOP)
    if kind == "ntap1":
        # one tie: the PCell's nBuLay pieces must not leave gaps (NBL.b)
        width = round(x2 - x1 - 1.0, 1)
        canvas.place(kind, {"w": "%gu" % width, "l": "1u"}, x1 + 0.5, TIE_Y)
        return
    x = x1 + 0.5
    while x + 10.0 <= x2 - 0.5:
        canvas.place(kind, {"w": "10u", "l": "1u"}, x, TIE_Y)
        x += 10.5
    if x2 - 0.5 - x >= 2.0:
        width = round(x2 - 0.5 - x - 0.05, 1)
        canvas.place(kind, {"w": "%gu" % width, "l": "1u"}, x, TIE_Y)


# ==============================================================================
# Bias: DAC
# ==============================================================================
# Every DAC device is its own nmosHV: the units need their own drains, and
# separate devices keep the mirror's fingers in the same surroundings.
DAC_PITCH   = 5.4
DAC_COLUMNS = 44            # a dummy at each end and 42 devices
DAC_BUS_Y   = {"sum": 4.5, "VDD": 7.0, "TRIM0": 8.0, "TRIM1": 9.0, "TRIM2": 10.0,
               "TRIM3": 11.0}
DAC_WIDTH   = (DAC_COLUMNS - 1) * DAC_PITCH + 4.68
DAC_REACH   = 8.5           # buses run past both ends to the straps


def dac_half(canvas, slots, ties, left, right):
    """One row of the DAC: sinks or reference fingers, switches, buses.

    slots: for columns 1..42 the switch gate's net, or "IREF" for a
    reference finger of xinput (drain tied to its gate). Rails and buses run
    from left to right.
    """
    canvas.rect("Metal1", left, RAIL_BOTTOM, right, RAIL_TOP)
    if ties:
        tie_rail(canvas, -1.0, DAC_WIDTH + 1.0, "ptap1")
    canvas.rect("ThickGateOx", -0.8, -0.8, DAC_WIDTH + 0.8, 6.0)
    canvas.hwire("Metal1", left, right, 2.75, 0.4)                 # IREF gate bar
    for name, y in DAC_BUS_Y.items():
        canvas.hwire("Metal3", left, right, y, WIRE)
    for column in range(DAC_COLUMNS):
        x = column * DAC_PITCH
        # unit or reference finger, 2u x 4u
        canvas.place("nmosHV", {"w": "2u", "l": "4u", "ng": 1}, x, 0)
        canvas.rect("Metal1", x + 0.07, RAIL_TOP - 0.05, x + 0.23, 0.5)          # source
        if column in (0, DAC_COLUMNS - 1):
            # dummy: drain and gate to VSS
            canvas.rect("Metal1", x + 4.45, RAIL_TOP - 0.05, x + 4.61, 0.5)
            canvas.rect("GatPoly", x + 0.34, -0.9, x + 4.34, -0.18)
            canvas.via("GatPoly", "Metal1", x + 2.34, -0.6)
            canvas.rect("Metal1", x + 2.0, RAIL_TOP - 0.05, x + 2.68, -0.45)
            continue
        net = slots[column - 1]
        canvas.rect("GatPoly", x + 0.34, 2.18, x + 4.34, 3.1)
        canvas.via("GatPoly", "Metal1", x + 2.34, 2.75)
        canvas.via("Metal1", "Metal2", x + 4.53, 1.0, rows=3)
        if net == "IREF":
            canvas.rect("Metal2", x + 4.38, 0.5, x + 4.68, 3.0)
            canvas.via("Metal1", "Metal2", x + 4.53, 2.75)
            continue
        canvas.rect("Metal2", x + 4.38, 0.5, x + 4.68, 4.65)
        # switch 1u x 0.5u: left strip on the unit's drain, right strip on sum
        canvas.place("nmosHV", {"w": "1u", "l": "0.5u", "ng": 1}, x + 4.38, 4.0)
        canvas.via("Metal1", "Metal2", x + 4.53, 4.5)
        canvas.via("Metal1", "Metal3", x + 5.41, 4.5)
        canvas.rect("GatPoly", x + 4.72, 5.18, x + 5.22, 6.05)
        canvas.via("GatPoly", "Metal1", x + 4.97, 5.8)
        canvas.rect("Metal1", x + 4.8, 5.65, x + 5.14, 5.95)
        canvas.via("Metal1", "Metal2", x + 4.97, 5.8)
        bus = DAC_BUS_Y[net]
        canvas.rect("Metal2", x + 4.82, 5.7, x + 5.12, bus + 0.2)
        canvas.via("Metal2", "Metal3", x + 4.97, bus)


def dac(canvas):
    """xinput's 52 fingers and the 32 units, common centroid over two rows.

    The lower row is the upper one turned by 180 degrees about the centre;
    of the 9 fixed units in each row, the lower row's middle one is TRIM0's.
    """
    # one row: 26 xinput fingers, 9 fixed, 4 of TRIM3, 2 of TRIM2, 1 of TRIM1
    upper = interleave([("IREF", 26), ("VDD", 9), ("TRIM3", 4), ("TRIM2", 2),
                        ("TRIM1", 1)])
    lower = list(upper)
    fixed = [index for index, net in enumerate(lower) if net == "VDD"]
    lower[fixed[len(fixed) // 2]] = "TRIM0"
    gap = 3.6                                   # the rows share one tie rail
    dac_half(canvas.frame(0, gap), upper, True, -1.5, DAC_WIDTH + DAC_REACH)
    dac_half(canvas.frame(DAC_WIDTH, 0, rotation=180), lower, False, -DAC_REACH,
             DAC_WIDTH + 1.5)

    # straps at the right end join the two rows' buses
    nets = ["IREF", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VDD", "sum"]
    straps = {}
    for index, net in enumerate(nets):
        x = DAC_WIDTH + 2.0 + index * 1.0
        y_upper = gap + (2.75 if net == "IREF" else DAC_BUS_Y[net])
        y_lower = -(2.75 if net == "IREF" else DAC_BUS_Y[net])
        canvas.vwire("Metal4", x, y_lower - 0.2, y_upper + 0.2, WIRE)
        bottom = "Metal1" if net == "IREF" else "Metal3"
        canvas.via(bottom, "Metal4", x, y_upper)
        canvas.via(bottom, "Metal4", x, y_lower)
        straps[net] = x
    return straps


# ==============================================================================
# Bias: PMOS output mirror
# ==============================================================================
# Fingers are 6u x 2u in pairs that share a drain (pmosHV w=12u ng=2); xsum,
# xsource1 and xsource3 interleave over three rows in one NWell.
PMOS_PITCH  = 6.0
PMOS_PAIRS  = 20            # devices per row
PMOS_ROW    = 14.0
PMOS_BUS_Y  = {"sum": 8.0, "VB1": 9.0, "VB3": 10.0}
PMOS_WIDTH  = (PMOS_PAIRS - 1) * PMOS_PITCH + 5.06
PMOS_REACH  = 6.5


def pmos_row(canvas, drains):
    """One row of pairs; drains: per device its drain net, "VB3 single" for
    xsource3's odd finger."""
    left, right = -PMOS_REACH, PMOS_WIDTH + 1.0
    canvas.rect("Metal1", left, RAIL_BOTTOM, right, RAIL_TOP)         # VDD rail
    tie_rail(canvas, -1.0, PMOS_WIDTH + 1.0, "ntap1")
    canvas.rect("ThickGateOx", -0.8, -0.8, PMOS_WIDTH + 0.8, 6.8)
    canvas.hwire("Metal1", -1.9, right, 6.7, 0.4)                     # sum gate bar
    canvas.rect("Metal1", -1.9, 6.5, -1.5, PMOS_BUS_Y["sum"] + 0.2)
    canvas.via("Metal1", "Metal3", -1.7, PMOS_BUS_Y["sum"])
    for name, y in PMOS_BUS_Y.items():
        canvas.hwire("Metal3", left, right, y, WIRE)
    for index, net in enumerate(drains):
        x = index * PMOS_PITCH
        if net == "VB3 single":
            net = "VB3"
            # xsource3's 53rd finger, 6u x 2u
            canvas.place("pmosHV", {"w": "6u", "l": "2u", "ng": 1}, x, 0)
            canvas.rect("GatPoly", x + 0.34, 6.18, x + 2.34, 7.0)
        else:
            # two fingers, 6u x 2u each
            canvas.place("pmosHV", {"w": "12u", "l": "2u", "ng": 2}, x, 0)
            canvas.rect("Metal1", x + 4.83, RAIL_TOP - 0.05, x + 4.99, 0.5)
            canvas.rect("GatPoly", x + 0.34, 6.18, x + 4.72, 7.0)
            canvas.via("GatPoly", "Metal1", x + 3.72, 6.7)
        canvas.rect("Metal1", x + 0.07, RAIL_TOP - 0.05, x + 0.23, 0.5)
        canvas.via("GatPoly", "Metal1", x + 1.34, 6.7)
        canvas.via("Metal1", "Metal2", x + 2.53, 3.0, rows=3)
        bus = PMOS_BUS_Y[net]
        canvas.rect("Metal2", x + 2.38, 2.5, x + 2.68, bus + 0.2)
        canvas.via("Metal2", "Metal3", x + 2.53, bus)


def pmos_mirror(canvas):
    """xsum 12, xsource1 54 and xsource3 53 fingers; straps at the left end."""
    # per row: 2 pairs of xsum, 9 of xsource1, 9 of xsource3
    pattern = interleave([("VB1", 9), ("VB3", 9), ("sum", 2)])
    for row in range(3):
        drains = list(pattern if row != 1 else pattern[::-1])
        if row == 1:
            middle = [i for i, net in enumerate(drains) if net == "VB3"]
            drains[middle[len(middle) // 2]] = "VB3 single"
        pmos_row(canvas.frame(0, row * PMOS_ROW), drains)
    top = 2 * PMOS_ROW + 7.2
    canvas.rect("NWell", -2.2, RAIL_BOTTOM - 0.7, PMOS_WIDTH + 1.6, top)
    straps = {}
    for index, net in enumerate(["sum", "VB1", "VB3", "VDD"]):
        x = -3.0 - index * 1.0
        if net == "VDD":
            ys = [row * PMOS_ROW + (RAIL_BOTTOM + RAIL_TOP) / 2 for row in range(3)]
            bottom = "Metal1"
        else:
            ys = [row * PMOS_ROW + PMOS_BUS_Y[net] for row in range(3)]
            bottom = "Metal3"
        canvas.vwire("Metal4", x, ys[0] - 0.2, ys[-1] + 0.2, WIRE)
        for y in ys:
            canvas.via(bottom, "Metal4", x, y)
        straps[net] = x
    return straps


# ==============================================================================
# Bias: VB2 divider
# ==============================================================================
DIVIDER_PITCH = 2.6
TOP_LENGTH    = 7.0         # xtop, um


def divider(canvas):
    """xtop, rppd 1u x 7u, and xbottom1..14, 1u x 8.49u each, as a meander
    over a tie rail; xtop's head at RAIL is lower. Returns the RAIL and VB2
    points."""
    count = 15
    tie_rail(canvas, -1.0, (count - 1) * DIVIDER_PITCH + 2.0, "ptap1")
    base = 2.5
    for index in range(count):
        x = index * DIVIDER_PITCH
        length = TOP_LENGTH if index == 0 else 8.49
        canvas.place("rppd", {"w": "1u", "l": "%gu" % length, "b": 0}, x, base)
        if index == count - 1:
            break
        # heads joined at the bottom after an even index, at the top after odd
        y = base - 0.28 if index % 2 == 0 else base + 8.77
        canvas.hwire("Metal1", x + 0.02, x + DIVIDER_PITCH + 0.98, y, 0.3)
    last = (count - 1) * DIVIDER_PITCH
    canvas.rect("Metal1", last + 0.02, RAIL_TOP - 0.05, last + 0.98, base - 0.13)   # to VSS
    return {"RAIL": (0.5, base + TOP_LENGTH + 0.28), "VB2": (1.8, base - 0.28)}


# ==============================================================================
# MIM capacitors
# ==============================================================================
# A row of cmim on one line. Each top plate (TopMetal1) has a tab down into the
# channel under the row, where a stack to Metal4 lands; bottom plates (Metal5)
# of VSS caps are joined and dropped to a Metal1 VSS rail in the channel.
CAP_GAP     = 4.0
TAB_LENGTH  = 6.0
LANDING_Y   = -4.5


def cap_row(canvas, caps, drop_y=None):
    """caps: [(side, top net, bottom net[, slot]), ...], left to right; a
    slot, when given, is the room the cap takes along the row, so that a
    smaller cap moves nothing after it.

    Returns {net: [(x, y), ...]} of Metal4 landings: top plates at
    LANDING_Y under each cap, bottom plates of non-VSS caps at its side.
    """
    points = {}
    x = 0.0
    previous = None
    for entry in caps:
        side, top, bottom = entry[:3]
        slot = entry[3] if len(entry) > 3 else side + CAP_GAP
        canvas.place("cmim", {"w": "%gu" % side, "l": "%gu" % side}, x, 0)
        middle = snap(x + side / 2)
        canvas.rect("TopMetal1", middle - 2.0, -TAB_LENGTH, middle + 2.0, 0.5)
        canvas.via("Metal4", "TopMetal1", middle, LANDING_Y, columns=2, rows=2,
                   top_columns=2, top_rows=2)
        points.setdefault(top, []).append((middle, LANDING_Y))
        if bottom == "VSS":
            if previous == "VSS":
                canvas.rect("Metal5", x - CAP_GAP, 0, x, side)
            # plate down to the channel's tie rail
            finger = snap(x + side * 0.2)
            canvas.rect("Metal5", finger - 1.2, LANDING_Y - 1.0, finger + 1.2, 0)
            canvas.via("Metal1", "Metal5", finger, LANDING_Y, columns=3, rows=3)
            if drop_y is not None:
                # the plate's own return to the VSS grid, 1.64 um off the plates
                canvas.via("Metal5", "TopMetal2", finger, drop_y, top_columns=2, top_rows=2,
                           top2_columns=2, top2_rows=2)
                points.setdefault("VSS drop", []).append((finger, drop_y))
        else:
            # plate out to the right side, stack to Metal4
            canvas.rect("Metal5", x + side, side / 2 - 2.0, x + side + 2.4, side / 2 + 2.0)
            canvas.via("Metal4", "Metal5", x + side + 1.5, side / 2, columns=3, rows=3)
            points.setdefault(bottom, []).append((x + side + 1.5, side / 2))
        previous = bottom
        x += slot
    tie_rail(canvas.frame(0, LANDING_Y - (RAIL_BOTTOM + RAIL_TOP) / 2), -1.0, x - CAP_GAP + 1.0,
             "ptap1")
    return points, x - CAP_GAP


# ==============================================================================
# Bias block
# ==============================================================================
# DAC, PMOS mirror and VB2 divider in one strip, with the bias capacitors in a
# row over it. VB3's reference sits with re3 in the RF strip. Returns the
# block's nets for the core.
BIAS_CAP_Y    = 52.0
BIAS_RIGHT    = 443.44      # VSS Metal1 riser at the strip's right end
VB3_X         = 350.0       # VB3 riser to Q3's base band
FLOOR_RISER_X = 300.0       # RAIL riser to xfloortop


def bias(canvas):
    nets = {}
    dac_x, dac_y = 9.0, 12.0
    dac_straps = dac(canvas.frame(dac_x, dac_y))
    pmos_x, pmos_y = dac_x + DAC_WIDTH + DAC_REACH + 8.0, 4.0
    pmos_straps = pmos_mirror(canvas.frame(pmos_x, pmos_y))
    divider_x = pmos_x + PMOS_WIDTH + 6.0
    divider_points = divider(canvas.frame(divider_x, 4.0))

    caps, caps_width = cap_row(canvas.frame(dac_x, BIAS_CAP_Y), [
        (75, "VB1", "VSS"),             # xcap1a, largest MIM (MIM.g), 8.4 pF
        (75, "VB1", "VSS"),             # xcap1b
        (75, "VB1", "VSS"),             # xcap1c
        (58, "VB3", "VSS"),             # xcap3a, 5 pF
        (57.68, "VC3F", "VSS", 62.0),   # xcvc3d (buffer.sp); xcap3b sits by Q3
        (58, "VB2", "RAIL")], drop_y=-3.8)  # xcap2, VB2 follows RAIL
    landing = BIAS_CAP_Y + LANDING_Y
    for x, y in caps["VSS drop"][:3]:
        canvas.rect("TopMetal2", dac_x + x - 3.0, 40.0, dac_x + x + 3.0, BIAS_CAP_Y + y + 1.5)

    # pins of the DAC
    for net in ["IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]:
        x = dac_x + dac_straps[net]
        canvas.vwire("Metal4", x, 0.0, dac_y, WIRE)
        nets[net] = ("Metal4", x, 0.5)

    # sum and VDD from the DAC to the mirror
    for net, y in [("sum", 17.0), ("VDD", 18.2)]:
        x1, x2 = dac_x + dac_straps[net], pmos_x + pmos_straps[net]
        canvas.hwire("Metal3", x1, x2, y, WIRE)
        canvas.via("Metal3", "Metal4", x1, y)
        canvas.via("Metal3", "Metal4", x2, y)

    # VB1: caps to the mirror, under the channel's VSS stacks
    x_vb1 = pmos_x + pmos_straps["VB1"]
    y_vb1 = landing - 2.0
    canvas.vwire("Metal4", x_vb1, pmos_y + 2 * PMOS_ROW, y_vb1 + 0.2, WIRE)
    canvas.hwire("Metal4", dac_x + caps["VB1"][0][0] - 0.2, x_vb1 + 0.2, y_vb1, WIRE)
    for x, _ in caps["VB1"]:
        canvas.vwire("Metal4", dac_x + x, y_vb1 - 0.2, landing, WIRE)
    # L2 returns to VB1 here: the three plates joined on TopMetal1 and a pad
    # on the middle one, so that the ladder's shunt current meets 25 pF and
    # not the riser to the diodes
    for x in [84.0, 163.0]:
        canvas.rect("TopMetal1", dac_x + x - 0.8, BIAS_CAP_Y + 15.0, dac_x + x + 4.8,
                    BIAS_CAP_Y + 60.0)
    # and on TopMetal2 through each plate's own TopVia2 array
    x_pad, y_pad = snap(dac_x + 79.0 + 37.5), BIAS_CAP_Y + 37.5
    for index in range(3):
        canvas.via("TopMetal1", "TopMetal2", snap(dac_x + 37.5 + index * 79.0), y_pad,
                   top2_columns=3, top2_rows=3)
    canvas.rect("TopMetal2", dac_x + 33.5, y_pad - 4.0, dac_x + 199.5, y_pad + 4.0)
    nets["VB1"] = ("TopMetal2", x_pad, y_pad)

    # VB3: mirror to caps on Metal3 at y 44.5, on to the RF strip at x 350
    y_vb3 = landing - 3.0
    x_vb3 = pmos_x + pmos_straps["VB3"]
    canvas.vwire("Metal4", x_vb3, pmos_y + 2 * PMOS_ROW, y_vb3 + 0.2, WIRE)
    canvas.hwire("Metal3", x_vb3 - 0.2, VB3_X + 0.2, y_vb3, WIRE)
    canvas.via("Metal3", "Metal4", x_vb3, y_vb3)
    for x, _ in caps["VB3"]:
        canvas.vwire("Metal4", dac_x + x, y_vb3 - 0.2, landing, WIRE)
        canvas.via("Metal3", "Metal4", dac_x + x, y_vb3)
    nets["VB3"] = ("Metal3", x_vb3 + 3.0, y_vb3)

    # RAIL: xfloortop's riser, the divider and xcap2 on Metal3 at y 43.5,
    # up to xcap2's plate, which joins the switch (0.1 mA)
    y_rail = landing - 4.0
    x_top = divider_x + divider_points["RAIL"][0]
    y_top = 4.0 + divider_points["RAIL"][1]
    x_cap2, y_cap2 = dac_x + caps["RAIL"][0][0], BIAS_CAP_Y + caps["RAIL"][0][1]
    canvas.hwire("Metal3", FLOOR_RISER_X - 0.2, x_cap2 + 0.2, y_rail, WIRE)
    canvas.via("Metal3", "Metal4", x_top, y_rail)
    canvas.vwire("Metal4", x_top, y_top, y_rail, WIRE)
    canvas.via("Metal1", "Metal4", x_top, y_top)
    canvas.via("Metal3", "Metal4", x_cap2, y_rail)
    canvas.vwire("Metal4", x_cap2, y_rail - 0.2, y_cap2, WIRE)
    nets["RAIL"] = (x_cap2, y_cap2)

    # VB2: divider to its cap
    x_cap2 = dac_x + caps["VB2"][0][0]
    x_vb2 = divider_x + divider_points["VB2"][0]
    y_vb2 = 4.0 + divider_points["VB2"][1]
    canvas.vwire("Metal4", x_cap2, y_vb2 - 0.2, landing, WIRE)
    canvas.hwire("Metal4", x_vb2 - 0.2, x_cap2, y_vb2, WIRE)
    canvas.via("Metal1", "Metal4", x_vb2, y_vb2)
    nets["VB2"] = ("Metal4", x_cap2, landing - 8.0)

    # VSS: DAC rail, divider rail, cap channel rail
    rail_y = dac_y + 3.6 + (RAIL_BOTTOM + RAIL_TOP) / 2
    canvas.rect("Metal1", 1.0, rail_y - 0.8, 2.6, landing + 0.95)
    canvas.rect("Metal1", 1.0, landing - 0.95, dac_x + 1.0, landing + 0.95)
    canvas.rect("Metal1", 1.0, rail_y - 0.95, dac_x + 1.0, rail_y + 0.95)
    right = BIAS_RIGHT
    canvas.rect("Metal1", divider_x + 36.0, 4.0 + RAIL_BOTTOM, right + 1.6, 4.0 + RAIL_TOP)
    canvas.rect("Metal1", right, 4.0 + RAIL_BOTTOM, right + 1.6, landing + 0.95)
    canvas.rect("Metal1", dac_x + caps_width, landing - 0.95, right + 1.6, landing + 0.95)

    # supply drops from the TopMetal2 grid: VSS onto the DAC rail, VDD onto
    # the mirror's three rails (0.1 and 0.5 mA; one cut a level would do);
    # the mirror's right third lies under xkick
    for x in [40.0, 100.0, 160.0, 220.0]:
        canvas.via("Metal1", "TopMetal2", x, rail_y, columns=2, rows=2, current=0.1)
    for row in range(3):
        y = pmos_y + row * PMOS_ROW + (RAIL_BOTTOM + RAIL_TOP) / 2
        for x in [pmos_x + 20.0, pmos_x + 50.0, pmos_x + 75.0]:
            canvas.via("Metal1", "TopMetal2", x, y, columns=2, rows=2, current=0.5 / 3)
    nets["VSS"] = ("TopMetal2", 20.0, 10.0)
    nets["VDD"] = ("TopMetal2", pmos_x + 60.0, 10.0)
    # the mirror's buses at its right end, for the sleep block
    nets["mirror"] = (pmos_x + PMOS_WIDTH + 1.0, pmos_y)
    return nets


# ==============================================================================
# RF strip: npn13G2 rows
# ==============================================================================
# In the strip's frame the devices' centre line is y = 0. Collector and base
# bars reach Metal3 bands through short Metal1 exits, so that no other metal
# runs beside the emitter's Metal2 bar; emitters are joined on a Metal4 band
# over that bar. Each band is fed near its centre from a port pad on
# TopMetal2, where its coil lands, so that no band carries more than half its
# row's current. The emitter bands, Metal4 under Metal5, stay clear of the
# collector and base bars: wider ones tripled the collector-emitter wire
# capacitance, and 20 fF from C3 to E3 made Q3's output unstable at 20 GHz.
# In the stack's rows a TopMetal1 plate lies over the emitter plate, between
# the base and collector bands, joined to it over each device; where a
# TopMetal1 tab crosses a row, the row's current passes under it on Metal5
# and Metal4 widened. Magic gives these wires no resistance, so their width
# sets the band resistors of models/straps.py.
RF_Y    = 268.0             # centre line in the core
BAND_C  = (2.5, 5.5)        # Metal3, 3 um, 6 mA
BAND_B  = (-3.7, -2.1)      # Metal3, base current only
BAND_E  = (-0.75, 0.75)     # Metal4, 1.5 um, 3 mA
C_MID   = 4.0
B_MID   = -2.9
E_MID   = 0.0
E_PLATE = (-0.75, 0.75)     # Metal5 over the emitter bands, 3 mA
E_TOP   = (-2.0, 2.4)       # TopMetal1 over the plate, clear of both bands
WIDE_SPACE = 0.25          # over M4.e and M5.e's 0.24 um
E_UNDER = (-2.55, BAND_C[0] - WIDE_SPACE)    # Metal5 under a crossing tab, clear of C2
E_UNDER_M4 = (-1.9, BAND_C[0] - WIDE_SPACE)  # Metal4 there, clear of C2
TM1_SPACE = 1.64            # TM1.b
TAB_HALF  = 2.5             # RF capacitor tabs, 5 um TopMetal1
VB2_Y   = -7.5              # VB2 under the rows
PAD     = 8.0               # port pads on TopMetal2, 3 x 3 TopVia2
Q1_MIDDLE = 87.5
Q2_MIDDLE = 235.65
Q3_MIDDLE = 347.0


def columns(width):
    """Vias of 0.19 um at 0.41 um pitch across a bar of this width."""
    return max(1, int((width - 0.1 + 0.22) / 0.41))


def npn(canvas, x, nx):
    """npn13G2 with its collector, base and emitter brought to the bands."""
    device = canvas.place("npn13G2", {"Nx": nx}, x, 0)
    base, collector = device.metal1()
    emitter = device.metal2()[0]
    canvas.rect("Metal1", collector.left, collector.bottom, collector.right, 3.0)
    canvas.via("Metal1", "Metal3", snap_x(collector), 2.6, columns=columns(collector.width() - 0.2))
    canvas.rect("Metal1", base.left, -2.6, base.right, base.top)
    canvas.via("Metal1", "Metal3", snap_x(base), -2.2, columns=columns(base.width() - 0.2))
    canvas.via("Metal2", "Metal4", snap_x(emitter), 0.0, columns=columns(emitter.width()), rows=3)
    return base, collector, emitter


def snap_x(box):
    return round(box.center().x / 0.005) * 0.005


def bands(canvas, x1, x2, kinds):
    for kind in kinds:
        y1, y2 = {"C": BAND_C, "B": BAND_B, "E": BAND_E}[kind]
        canvas.rect("Metal4" if kind == "E" else "Metal3", x1, y1, x2, y2)


def emitter_plate(canvas, xs, nx, tabs=(), ends=()):
    """Metal5 over a row's emitter band and TopMetal1 over that, joined over
    each device, so that the band's 5.5 mA reaches its centre pad on three
    metals. tabs: (x1, x2) of TopMetal1 of other nets that crosses the row;
    ends: (x1, x2, top) of TopMetal1 that ends below it. Returns the
    TopMetal1 pieces as (x1, x2)."""
    width = 1.85 * (nx - 1) + 1.4
    left, right = xs[0] - 0.7, xs[-1] + width - 0.7
    canvas.strap("Metal5", left, E_PLATE[0], right, E_PLATE[1], 2.75,
                 "emitter plate, each half")
    for x in xs:
        canvas.via("Metal4", "Metal5", x + width / 2 - 0.7, sum(BAND_E) / 2,
                   columns=columns(width - 1.0), rows=3, current=0.92)

    # TopMetal1 pieces between the tabs, each 1.64 um clear of them
    pieces, x1 = [], left
    for tab_left, tab_right in sorted(tabs):
        if tab_left - TM1_SPACE > x1:
            pieces.append((x1, snap(tab_left - TM1_SPACE)))
        x1 = max(x1, snap(tab_right + TM1_SPACE))
        # the current passes under the tab on Metal5 and Metal4 widened
        if left < tab_left and tab_right < right:
            under = (max(left, tab_left - TM1_SPACE - 2.0),
                     min(right, tab_right + TM1_SPACE + 2.0))
            canvas.strap("Metal5", under[0], E_UNDER[0], under[1], E_UNDER[1], 2.75,
                         "emitter plate under a tab")
            canvas.rect("Metal4", under[0], E_UNDER_M4[0], under[1], E_UNDER_M4[1])
    if right > x1:
        pieces.append((x1, right))
    for x1, x2 in pieces:
        # raised over TopMetal1 that ends below the row
        for low, high in spans(x1, x2, ends, 0.0):
            canvas.strap("TopMetal1", low, E_TOP[0], high, E_TOP[1], 2.75,
                         "emitter top plate, each half", listed=low == x1)
        for end_left, end_right, top in ends:
            low, high = max(x1, end_left - TM1_SPACE), min(x2, end_right + TM1_SPACE)
            if low < high:
                canvas.strap("TopMetal1", low, snap(top + TM1_SPACE), high, E_TOP[1], 2.75,
                             "emitter top plate, raised")

    # TopVia1, two rows over each device where the plate is whole
    for x in xs:
        share = 0.92 / width
        for x1, x2 in pieces:
            low = max(x - 0.925, x1 + 0.42)
            high = min(x + width - 0.475, x2 - 0.42)
            for low, high in spans(low, high, ends, 0.42):
                count = int((high - low + 0.42) / 0.84)
                if count < 2:
                    continue
                canvas.via("Metal5", "TopMetal1", snap((low + high) / 2), 0.0,
                           top_columns=count, top_rows=2,
                           current=share * (high - low))
    return pieces


def spans(low, high, ends, inset):
    """The stretches of (low, high) where no end below the row raises the
    plate, each kept inset from the raised parts."""
    cuts = sorted((end_left - TM1_SPACE, end_right + TM1_SPACE)
                  for end_left, end_right, _ in ends)
    found, start = [], low
    for cut_left, cut_right in cuts:
        if cut_right <= start or cut_left >= high:
            continue
        if cut_left - inset > start:
            found.append((start, cut_left - inset))
        start = max(start, cut_right + inset)
    if high > start:
        found.append((start, high))
    return found


def pad(canvas, bottom, x, y, current, columns=8, rows=8, top_columns=5, top_rows=5,
        top2=3, top2_rows=None, size=PAD):
    """Port pad on TopMetal2 over a via stack from bottom, centred at (x, y).
    The coil lands here, so every cut level is an array: an emitter pad's
    resistance shows at the base multiplied by beta, as a capacitance."""
    canvas.via(bottom, "TopMetal2", x, y, columns=columns, rows=rows, top_columns=top_columns,
               top_rows=top_rows, top2_columns=top2, top2_rows=top2_rows or top2,
               current=current)
    canvas.rect("TopMetal2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return ("TopMetal2",) + canvas.absolute(x, y)


def reference_diodes(canvas, left, right):
    """xdiode1a and xdiode1b of bias.sp (npn13G2 Nx=1) in the middle of Q1's
    row: collector and base joined on the outer side, emitters to a tie
    between them and down to the channel's tie rail, where their own stack
    meets the VSS grid beside E1's pad. Returns the VB1 point on Metal4."""
    for x, side in [(left, -1), (right, 1)]:
        canvas.place("npn13G2", {"Nx": 1}, x, 0)
        outer = x + side * 4.1
        canvas.rect("Metal1", x - side * 0.975, -1.26, outer + side * 0.3, -1.02)
        canvas.rect("Metal1", outer - 0.3, -5.0, outer + 0.3, 1.25)
        canvas.rect("Metal1", x - side * 0.925, 1.01, outer + side * 0.3, 1.25)
        canvas.via("Metal1", "Metal4", outer, -4.6)
        canvas.rect("Metal1", x - side * 0.2, -0.5, (left + right) / 2 - side * 0.9, 0.5)
    middle = (left + right) / 2
    canvas.place("ptap1", {"w": "2u", "l": "2u"}, middle - 1.0, -1.0)
    # 0.22 mA of diode current, 1.86 um Metal1
    canvas.strap("Metal1", middle - 0.93, CHANNEL_RAIL[0] - RF_Y, middle + 0.93, 0.97, 0.22,
                 "VB1 diodes to their tie")
    canvas.hwire("Metal4", left - 4.3, right + 4.3, -4.6, WIRE)
    return middle, -4.6


# ==============================================================================
# Stack
# ==============================================================================
# TopMetal1 of other nets at the rows (rf_row, rail_pad), which the emitter
# top plates keep clear of: tabs across a row as (x1, x2), and ends below
# it as (x1, x2, top).
Q1_TABS = [(101.09, 106.91)]                    # C1's tab and pad
Q1_ENDS = [(71.5, 76.5, BAND_B[1])]             # B1
C2_TABS = (221.43, 283.11)                      # xcc3a and xcc3b tops up to C2
Q2_TABS = [(163.9, 171.7)] + [(x - TAB_HALF, x + TAB_HALF) for x in C2_TABS]   # RAIL, C2
Q2_ENDS = [(247.09, 252.91, -2.49)]             # B2's pad
Q1_DIODES = (77.7, 97.3)    # VB1 diodes' vias at x 78.4 and 96.6
Q1_BASE = (-4.8, -2.1)      # Metal3, 2.7 um, clear of X's Metal2
Q1_BASE_DIODES = -1.4       # top of the base band between the diodes
Q1_COLLECTOR = 9.0          # top of Q1's collector band, 6.5 um
Q2_BASE = (-6.1, -2.1)      # Metal3, 4 um

def stack(canvas):
    """Q1 and Q2 rows, rpk and rb2. canvas: the RF strip's frame."""
    points = {}
    # Q1: xq1a..c, xq1d..f npn13G2 Nx=9, the VB1 diodes in the middle
    q1 = [15.5, 38.0, 60.5, 100.0, 122.5, 145.0]
    for x in q1:
        npn(canvas, x, 9)
    points["VB1"] = reference_diodes(canvas, 82.5, 92.5)
    q1_right = q1[-1] + 15.775
    bands(canvas, q1[0] - 0.975, q1_right, "CBE")
    emitter_plate(canvas, q1, 9, tabs=Q1_TABS, ends=Q1_ENDS)
    # base band widened down to the X strap, up between the VB1 diodes'
    # vias; collector band up to the core's edge
    for x1, x2 in [(q1[0] - 0.975, Q1_DIODES[0]), (Q1_DIODES[1], q1_right)]:
        canvas.rect("Metal3", x1, Q1_BASE[0], x2, BAND_B[1])
    canvas.rect("Metal3", Q1_DIODES[0], BAND_B[0], Q1_DIODES[1], Q1_BASE_DIODES)
    canvas.rect("Metal3", q1[0] - 0.975, BAND_C[1], q1_right, Q1_COLLECTOR)

    # Q2: xq2a..f npn13G2 Nx=9
    q2 = [172.0 + 22.5 * index for index in range(6)]
    for x in q2:
        npn(canvas, x, 9)
    q2_right = q2[-1] + 15.775
    bands(canvas, q2[0] - 0.975, q2_right, "CE")
    emitter_plate(canvas, q2, 9, tabs=Q2_TABS, ends=Q2_ENDS)

    # rpk rppd 24u x 0.55u over Q2's collector band, centred; the stack's
    # 5.5 mA enters at PK, crosses the resistor and leaves both ways along C2
    x, y = Q2_MIDDLE - 12.0, 6.5
    canvas.place("rppd", {"w": "24u", "l": "0.55u", "b": 0}, x, y)
    canvas.via("Metal1", "Metal3", x + 12.0, y - 0.28, columns=columns(23.9), current=5.5)
    # the lower head widened down over the band, clear of the collector bars
    canvas.rect("Metal1", x + 0.02, BAND_C[0] + 1.0, x + 23.98, y - 0.2)
    canvas.via("Metal1", "Metal3", x + 12.0, BAND_C[0] + 1.6, columns=columns(23.9), rows=2,
               current=5.5)
    canvas.rect("Metal3", x, BAND_C[1] - 0.1, x + 24.0, y - 0.15)
    canvas.rect("Metal1", x + 0.02, y + 0.68, x + 23.98, y + 3.4)
    canvas.via("Metal1", "TopMetal2", x + 12.0, y + 2.05, columns=24, rows=6, top_columns=20,
               top_rows=2, top2_columns=10, current=5.5)
    canvas.rect("TopMetal2", x, y + 0.6, x + 24.0, y + 3.8)
    points["PK"] = ("TopMetal2",) + canvas.absolute(x + 12.0, y + 2.2)

    # rb2 rppd 1u x 7.5u, VB2 above, B2 below
    x, y = 306.0, -3.75
    canvas.place("rppd", {"w": "1u", "l": "7.5u", "b": 0}, x, y)
    canvas.via("Metal1", "Metal3", x + 0.5, y - 0.28)
    canvas.via("Metal1", "Metal4", x + 0.5, y + 7.78)
    bands(canvas, q2[0] - 0.975, x + 1.1, "B")
    canvas.rect("Metal3", q2[0] - 0.975, Q2_BASE[0], x + 1.1, BAND_B[1])
    canvas.rect("Metal3", x - 0.1, y - 0.5, x + 1.1, BAND_B[1])
    canvas.vwire("Metal4", x + 0.5, VB2_Y - 0.2, y + 7.78, WIRE)
    canvas.via("Metal3", "Metal4", x + 0.5, VB2_Y)
    points["VB2"] = (x + 0.5, VB2_Y)
    return points


# ==============================================================================
# Buffer
# ==============================================================================

def buffer(canvas):
    """Q3 row, the floor devices, re3 and VB3's reference on one star point.
    canvas: the RF strip's frame."""
    points = {}
    # Q3: xq3a..c npn13G2 Nx=8
    q3 = [320.0, 340.65, 361.3]
    for x in q3:
        npn(canvas, x, 8)
    q3_right = q3[-1] + 13.925
    bands(canvas, q3[0] - 0.975, q3_right, "CBE")

    # xfloora, b npn13G2 Nx=8: collector VC3F, base FLOOR, emitter E3FEED
    floor = [382.0, 402.65]
    for x in floor:
        npn(canvas, x, 8)
    floor_right = floor[-1] + 13.925
    bands(canvas, floor[0] - 0.975, floor_right, "CB")
    points["FLOOR"] = (394.0, B_MID)

    # re3 rppd 4u x 0.652u, drawn 0.65u: the PCell puts both ends of the body
    # on the 5 nm grid only for a length on it (LVS allows 1%). E3FEED's
    # 4.8 mA enters its upper head from the floor devices' emitter band.
    xr, yr = 420.0, -0.93
    canvas.place("rppd", {"w": "4u", "l": "0.65u", "b": 0}, xr, yr)
    canvas.rect("Metal4", floor[0] - 0.925, BAND_E[0], xr + 4.0, BAND_E[1])
    canvas.rect("Metal1", xr + 0.02, yr + 0.78, xr + 3.98, 1.75)
    canvas.via("Metal1", "Metal4", xr + 2.0, 0.85, columns=9, rows=4, current=4.8)
    points["E3FEED"] = pad(canvas, "Metal4", xr + 2.0, E_MID, 4.8, rows=7)

    # star: re3's lower head and xemitter3's lower head on one Metal2 plate,
    # which alone meets the VSS grid; 5 mA, Metal2 4 um (8 mA)
    star_y = -14.5
    canvas.rect("Metal1", xr + 0.02, -4.5, xr + 3.98, yr - 0.13)
    canvas.via("Metal1", "Metal2", xr + 2.0, -3.0, columns=9, rows=6, current=4.8)
    canvas.strap("Metal2", xr, star_y - 2.0, xr + 4.0, -1.6, 4.8, "re3 to the star")
    # the star's stack stands clear of xcvc3d's plate (MIM.d)
    canvas.rect("Metal2", xr, star_y - 2.0, xr + 27.0, star_y + 1.5)
    canvas.via("Metal2", "TopMetal2", xr + 24.0, star_y, columns=10, rows=4, top_columns=3,
               top_rows=2, top2_columns=2, current=5.0)
    points["VSS"] = ("TopMetal2",) + canvas.absolute(xr + 24.0, star_y)

    # xemitter3 rppd 2u x 11.34u, lower head on the star
    xe, ye = 430.0, -14.0
    canvas.place("rppd", {"w": "2u", "l": "11.34u", "b": 0}, xe, ye)
    canvas.rect("Metal1", xe + 0.02, ye - 1.5, xe + 1.98, ye - 0.13)
    canvas.via("Metal1", "Metal2", xe + 1.0, ye - 0.8, columns=4, rows=2, current=0.21)
    # substrate tie beside it
    canvas.place("ptap1", {"w": "2u", "l": "2u"}, xe + 4.0, ye - 3.5)
    canvas.rect("Metal1", xe + 0.02, ye - 3.5, xe + 6.0, ye - 1.5)

    # xdiode3 npn13G2 Nx=1: collector and base joined round the left side,
    # emitter on Metal2 to xemitter3's upper head
    xd, yd = 440.0, -2.4
    canvas.place("npn13G2", {"Nx": 1}, xd, yd)
    canvas.rect("Metal1", xd - 0.975, yd - 1.26, xd - 4.4, yd - 1.02)
    canvas.rect("Metal1", xd - 4.4, yd - 1.5, xd - 3.8, yd + 1.25)
    canvas.rect("Metal1", xd - 4.4, yd + 1.01, xd - 0.925, yd + 1.25)
    canvas.rect("Metal2", xe - 0.3, yd - 0.2, xd, yd + 0.7)
    canvas.via("Metal1", "Metal2", xe + 1.0, ye + 11.62)
    canvas.via("Metal1", "Metal3", xd - 4.1, yd - 1.3)
    points["VB3"] = (xd - 4.1, yd - 1.3)

    # xshort3 (bias.sp) nmosHV 20u x 0.45u in two fingers, turned, between
    # the star and emitter3: sources down to the star, the drain up to
    # emitter3's line, the gates out to PULSE on the right
    short = canvas.frame(446.5, -11.0, rotation=90)
    short.place("nmosHV", {"w": "20u", "l": "0.45u", "ng": 2}, 0, 0)
    for u in [0.15, 1.81]:
        short.rect("Metal2", u - 0.2, -0.1, u + 0.2, 8.9)
        short.via("Metal1", "Metal2", u, 4.4, rows=21)
    short.rect("Metal2", 0.78, 0.9, 1.18, 10.2)
    short.via("Metal1", "Metal2", 0.98, 5.3, rows=21)
    canvas.rect("Metal2", 446.0, star_y + 1.4, 446.6, -11.0 + 2.01)
    canvas.rect("Metal2", 436.9, -11.0 + 0.78, 437.3, yd)
    canvas.rect("GatPoly", 446.68, -11.0 + 0.34, 447.2, -11.0 + 1.62)
    canvas.via("GatPoly", "Metal1", 446.94, -11.0 + 0.98)
    canvas.rect("Metal1", 446.81, -11.0 + 0.9, 447.95, -11.0 + 1.06)
    canvas.via("Metal1", "Metal4", 447.8, -11.0 + 0.98)
    canvas.rect("ThickGateOx", 435.9, -11.6, 447.4, -8.4)
    points["PULSE"] = (447.8, -11.0 + 0.98)
    return points


def floor_reference(canvas):
    """xfloortop, xfloordiode and xfloorref of buffer.sp, over the 58 um bias
    capacitors. Returns the FLOOR point on Metal3."""
    # xfloortop rppd 0.5u x 38.7u, turned: RAIL on the RAIL riser at x 300
    x, y = 338.98, 124.0
    canvas.place("rppd", {"w": "0.5u", "l": "38.7u", "b": 0}, x, y, rotation=90)
    canvas.via("Metal1", "Metal4", FLOOR_RISER_X, y + 0.25)
    head = x + 0.13

    # xfloordiode npn13G2 Nx=1: collector and base joined on the left side
    xd, yd = 346.0, 118.0
    canvas.place("npn13G2", {"Nx": 1}, xd, yd)
    canvas.rect("Metal1", head, yd - 1.26, xd + 0.975, yd - 1.02)
    canvas.rect("Metal1", xd - 4.4, yd - 1.26, xd - 3.8, yd + 1.25)
    canvas.rect("Metal1", xd - 4.4, yd + 1.01, xd + 0.925, yd + 1.25)
    canvas.rect("Metal1", head, yd - 1.26, head + 0.6, y + 0.48)
    canvas.via("Metal1", "Metal3", xd - 4.1, yd)

    # xfloorref rppd 0.5u x 11.6u, turned: floorref on the diode's emitter
    length = 11.6
    xr = 356.0 + length
    canvas.place("rppd", {"w": "0.5u", "l": "%gu" % length, "b": 0}, xr, yd, rotation=90)
    canvas.rect("Metal2", xd - 0.925, yd - 0.785, xr - length - 0.1, yd + 0.77)
    canvas.via("Metal1", "Metal2", xr - length - 0.28, yd + 0.25)
    canvas.rect("Metal1", xr + 0.13, yd + 0.02, xr + 0.73, ROW_SUPPLY_Y + LANDING_Y)  # to VSS
    return xd - 4.1, yd


def feed(canvas, x, y):
    """xrfeed rppd 8u x 2.5u (buffer.sp), turned: VC3F left, RAIL right. Each
    head takes Q3's 4.8 mA and the floor's along its 8 um (0.65 mA/um of
    Metal1) into a stack of 144 cuts a level; RAIL's, behind the switch, has
    180 and 32 TopVia1 and 8 TopVia2."""
    length = 2.5
    canvas.place("rppd", {"w": "8u", "l": "%gu" % length, "b": 0}, x, y, rotation=90)
    # turned by 90 degrees the heads lie at x - length - 0.28 and x + 0.28
    canvas.rect("Metal1", x + 0.13, y + 0.02, x + 4.5, y + 7.98)
    canvas.via("Metal1", "TopMetal2", x + 2.5, y + 4.0, columns=10, rows=18, top_columns=4,
               top_rows=8, top2_columns=2, top2_rows=4, current=FEED_MA)
    canvas.rect("Metal1", x - length - 8.5, y + 0.02, x - length - 0.13, y + 7.98)
    canvas.via("Metal1", "TopMetal1", x - length - 3.0, y + 4.0, columns=8, rows=18,
               top_columns=2, top_rows=6, current=4.8)
    return {"RAIL": (x + 2.5, y + 4.0), "VC3F": (x - length - 3.0, y + 4.0)}


# ==============================================================================
# Sleep: rail switch
# ==============================================================================
# xrail (sleep.sp) lies in the right column with its fingers along x:
# sources on the right under VDD's spine, drains on the left under RAIL's
# plate, so that neither current turns in thin metal. Every strip is doubled
# on Metal2 and meets its own Metal3 plate over its own half of the finger;
# each plate rises to TopMetal2 through eight stacks. Three instances with
# well ties between them keep every P+ within 20 um of a tie (LU.a).
SWITCH_MA     = 10.7        # RAIL at tt: the stack's 5.5, xrfeed's 5.2, 0.1 more
PAD_MA        = 5.5         # the stack's current out of the RAIL pad into Lpk
FEED_MA       = 5.2         # Q3's 4.8 mA and the floor's 0.36 mA at most
SWITCH_X      = 488.6       # the fingers' VDD end
SWITCH_Y      = 52.0        # the first strip's edge
SWITCH_PARTS  = [37, 37, 36]    # fingers of 40 um in each instance
SWITCH_GAP    = 2.4         # between instances, for a well tie
SWITCH_STACKS = 8           # Metal3 to TopMetal2 stacks on each plate


def switch_length():
    return sum(0.78 * n + 0.3 for n in SWITCH_PARTS) + SWITCH_GAP * (len(SWITCH_PARTS) - 1)


def rail_switch(canvas):
    """xrail pmosHV 4400u x 0.4u in 110 fingers of 40 um. Returns the foot
    of its gate bar on Metal4."""
    device = canvas.frame(SWITCH_X, SWITCH_Y, rotation=90)
    length = switch_length()
    bar = SWITCH_X - 41.2
    # strips 0.78 um apart, sources even and drains odd; an inner strip
    # takes two fingers' current
    strip_ma = 2 * SWITCH_MA / 110
    start = 0.0
    ties = [-2.1]
    for fingers in SWITCH_PARTS:
        device.place("pmosHV", {"w": "%gu" % (40 * fingers), "l": "0.4u", "ng": fingers},
                     start, 0)
        for index in range(fingers + 1):
            u = start + 0.15 + 0.78 * index
            first = start == 0.0 and index == 0
            device.strap("Metal1", u - 0.15, 0.0, u + 0.15, 40.0, strip_ma,
                         "switch strips, 111 alike", listed=first)
            device.via("Metal1", "Metal2", u, 20.0, rows=95)
            device.strap("Metal2", u - 0.22, 0.0, u + 0.22, 40.0, strip_ma,
                         "switch strips, 111 alike", listed=first)
            device.via("Metal2", "Metal3", u, 9.6 if index % 2 == 0 else 30.4, rows=45)
        # gate: every finger's poly out past the drains' end to a bar
        for index in range(fingers):
            y = SWITCH_Y + start + 0.34 + 0.78 * index
            canvas.rect("GatPoly", bar, y, SWITCH_X - 40.1, y + 0.4)
            if index % 2 == 0:
                canvas.via("GatPoly", "Metal1", bar + 0.25, y + 0.2)
        end = start + 0.78 * fingers + 0.3
        ties.append(end + SWITCH_GAP / 2)
        start = end + SWITCH_GAP
    top = SWITCH_Y + length - 0.34
    canvas.rect("GatPoly", bar, SWITCH_Y + 0.34, bar + 0.5, top)
    canvas.rect("Metal1", bar + 0.12, SWITCH_Y - 1.0, bar + 0.38, top)
    foot = (bar + 0.25, SWITCH_Y - 0.8)
    canvas.via("Metal1", "Metal4", foot[0], foot[1])

    # plates: sources on the right, drains on the left
    device.strap("Metal3", -0.3, -0.2, length + 0.3, 19.5, SWITCH_MA, "switch sources on Metal3")
    device.strap("Metal3", -0.3, 20.5, length + 0.3, 40.2, SWITCH_MA, "switch drains on Metal3")
    for layer in ["Metal4", "Metal5"]:
        device.rect(layer, -0.3, -0.2, length + 0.3, 19.5)
        device.rect(layer, -0.3, 20.5, length + 0.3, 40.2)
    device.rect("TopMetal1", -0.3, 1.1, length + 0.3, 18.1)
    device.rect("TopMetal1", -0.3, 23.1, length + 0.3, 39.1)
    pitch = length / SWITCH_STACKS
    for index in range(SWITCH_STACKS):
        y = SWITCH_Y + pitch * (index + 0.5)
        for x in [SWITCH_X - 9.3, SWITCH_X - 31.6]:
            canvas.via("Metal3", "TopMetal2", x, y, columns=20, rows=18, top_columns=10,
                       top_rows=9, top2_columns=5, top2_rows=4,
                       current=SWITCH_MA / SWITCH_STACKS)

    # well ties under, between and over the instances, to the sources'
    # plate; the last one clear of the oxide (TGO.b)
    ties[-1] += 0.4
    canvas.rect("ThickGateOx", bar - 0.5, SWITCH_Y - 0.62, SWITCH_X + 0.8,
                SWITCH_Y + length + 0.62)
    canvas.rect("NWell", bar - 0.5, SWITCH_Y - 3.2, SWITCH_X + 0.8, SWITCH_Y + length + 2.8)
    canvas.rect("Metal3", SWITCH_X - 19.5, SWITCH_Y - 2.8, SWITCH_X + 0.2, SWITCH_Y)
    canvas.rect("Metal3", SWITCH_X - 19.5, SWITCH_Y + length, SWITCH_X + 0.2,
                SWITCH_Y + length + 2.2)
    for u in ties:
        canvas.place("ntap1", {"w": "38u", "l": "1u"}, SWITCH_X - 39.0, SWITCH_Y + u - 0.5)
        for x in [SWITCH_X - 16.0, SWITCH_X - 10.0, SWITCH_X - 4.0]:
            canvas.via("Metal1", "Metal3", x, SWITCH_Y + u)
    return foot


# ==============================================================================
# Sleep: logic
# ==============================================================================
# The gate driver, the bias switches and the wake-up pulse lie under the
# switch (x 446 to 490, y 0 to 48): NMOS over a VSS tie rail, PMOS under an
# NWell tie rail, six Metal3 tracks between them, Metal4 for every net that
# crosses a row. xkick lies over the mirror's right end and xdelaycap over
# the divider; their lines and those of IREF, SUM, VB1 and VB3 come in from
# the left on Metal3.
N_TOP      = 8.5            # NMOS Activ tops
N_GATE     = 9.35           # NMOS gate contacts
P_BOTTOM   = 16.0           # PMOS Activ bottoms
P_GATE     = 15.4           # PMOS gate contacts
VSS_TOP    = 2.95           # VSS tie rail's upper edge
VDD_BOTTOM = 27.35          # NWell tie rail's lower edge
TRACKS     = {"enb": 10.4, "PULSE": 11.2, "ended": 12.0, "delayed": 12.8, "EN": 13.6,
              "PULSEB": 14.4}
LINES      = {"IREF": 21.4, "kick": 29.5, "delayed": 35.5, "SUM": 40.0, "VB1": 41.0,
              "VB3": 42.0, "RAIL": 43.5}
KICK_X, KICK_Y   = 340.5, 1.2   # xkick's MIM, clear of xcvc3d's and xcap2's tabs
DELAY_X, DELAY_Y = 394.5, 3.3   # xdelaycap's MIM, under xcap2's tab
PULSEB_RISER     = 446.6        # Metal4, up the right column beside PULSE

# column: x; NMOS w, gate, left and right strips; PMOS w, fingers, gate, strips
LOGIC = [
    (447.0, (4, "EN", "VSS", "gate"), (4, 1, "EN", ["VDD", "gate"])),            # xgaten, xgatep
    (450.0, (1, "EN", "VSS", "enb"), (2, 1, "EN", ["VDD", "enb"])),              # xinvn, xinvp
    (453.0, (4, "EN", "VSS", "kick"), (8, 1, "EN", ["VDD", "kick"])),            # xkickn, xkickp
    (456.0, (2, "enb", "VSS", "IREF"), (2, 1, "EN", ["SUM", "VDD"])),            # xiref, xsumup
    (459.0, (1, "enb", "VSS", "PULSE"), (4, 1, "enb", ["VDD", "nor"])),          # xnorn1, xnorp1
    (462.0, (1, "ended", "VSS", "PULSE"), (4, 1, "ended", ["nor", "PULSE"])),    # xnorn2, xnorp2
    (465.0, (1, "delayed", "VSS", "ended"), (2, 1, "delayed", ["VDD", "ended"])),  # xendn, xendp
    (468.0, (1, "PULSE", "VSS", "PULSEB"), (2, 1, "PULSE", ["VDD", "PULSEB"])),  # xpulsen, xpulsep
    (471.0, (1, "PULSEB", "VSS", "clampbase"),                                   # xclampoff
     (40, 4, "PULSEB", ["VDD", "charge1", "VDD", "charge1", "VDD"])),            # xcharge1
    (476.0, (2, "PULSE", "clampbase", "VB1"), (10, 1, "PULSEB", ["VDD", "charge3"])),  # xclampon, xcharge3
    (479.0, (2, "enb", "VSS", "RAIL"), None),                                     # xdown
]


def logic_nmos(canvas, x, w, left, right):
    """nmosHV w x 0.45u under N_TOP, gate contact above, sources to VSS."""
    bottom = N_TOP - w
    canvas.place("nmosHV", {"w": "%gu" % w, "l": "0.45u", "ng": 1}, x, bottom)
    canvas.rect("GatPoly", x + 0.34, N_TOP, x + 0.79, N_GATE + 0.2)
    canvas.via("GatPoly", "Metal1", x + 0.565, N_GATE)
    canvas.rect("Metal1", x - 0.55, N_GATE - 0.08, x + 0.695, N_GATE + 0.08)
    canvas.via("Metal1", "Metal2", x - 0.4, N_GATE)
    for strip, net in [(x + 0.15, left), (x + 0.98, right)]:
        if net == "VSS":
            canvas.rect("Metal1", strip - 0.08, VSS_TOP, strip + 0.08, bottom)


def logic_pmos(canvas, x, w, fingers, strips):
    """pmosHV w x 0.4u over P_BOTTOM, gate contact below, sources to VDD."""
    top = P_BOTTOM + w / fingers
    canvas.place("pmosHV", {"w": "%gu" % w, "l": "0.4u", "ng": fingers}, x, P_BOTTOM)
    if fingers == 1:
        canvas.rect("GatPoly", x + 0.34, P_GATE - 0.25, x + 0.74, P_BOTTOM)
        canvas.via("GatPoly", "Metal1", x + 0.54, P_GATE)
        canvas.rect("Metal1", x - 0.55, P_GATE - 0.08, x + 0.67, P_GATE + 0.08)
    else:
        # the fingers' gates joined under the device
        canvas.rect("GatPoly", x - 0.55, P_GATE - 0.25, x + 0.74 + 0.78 * (fingers - 1),
                    P_BOTTOM - 0.18)
        canvas.via("GatPoly", "Metal1", x - 0.4, P_GATE)
        canvas.rect("Metal1", x - 0.55, P_GATE - 0.2, x - 0.25, P_GATE + 0.2)
    canvas.via("Metal1", "Metal2", x - 0.4, P_GATE)
    for index, net in enumerate(strips):
        strip = x + 0.15 + 0.78 * index
        if net == "VDD":
            canvas.rect("Metal1", strip - 0.08, top, strip + 0.08, VDD_BOTTOM)


def sleep_logic(canvas, gate_foot):
    """The sleep block's small devices, its tracks and its lines out."""
    taps = {name: [] for name in TRACKS}
    taps["PULSE"].append(445.9)         # riser to xshort3
    taps["EN"].append(452.0)            # pin
    taps["delayed"].append(448.9)       # riser to xdelay and xdelaycap
    taps["enb"].append(488.55)          # xdelay's lower head
    taps["PULSEB"].append(PULSEB_RISER)  # riser to the follower on X
    for x, nmos, pmos in LOGIC:
        w, gate, left, right = nmos
        logic_nmos(canvas, x, w, left, right)
        if pmos is not None:
            logic_pmos(canvas, x, pmos[0], pmos[1], pmos[3])
        # gate verticals on Metal2 to the tracks
        pairs = [(N_GATE, gate)] + ([(P_GATE, pmos[2])] if pmos is not None else [])
        if pmos is not None and pmos[2] == gate:
            canvas.vwire("Metal2", x - 0.4, N_GATE, P_GATE, 0.2)
        else:
            for y, net in pairs:
                canvas.vwire("Metal2", x - 0.4, y, TRACKS[net], 0.2)
        for net in sorted(set(net for _, net in pairs)):
            canvas.via("Metal2", "Metal3", x - 0.4, TRACKS[net])
            taps[net].append(x - 0.4)
        # drains joined on Metal2, on to their track
        joined = pmos is not None and pmos[3][-1] == right
        if joined or right in TRACKS:
            canvas.via("Metal1", "Metal2", x + 0.98, N_TOP - 0.3)
            y2 = P_BOTTOM + 0.4 if joined else TRACKS[right] + 0.15
            canvas.rect("Metal2", x + 0.805, N_TOP - 0.4, x + 1.105, y2)
            if joined:
                canvas.via("Metal1", "Metal2", x + 0.93, P_BOTTOM + 0.3)
            if right in TRACKS:
                canvas.via("Metal2", "Metal3", x + 0.955, TRACKS[right])
                taps[right].append(x + 0.955)
    for net, y in TRACKS.items():
        canvas.hwire("Metal3", min(taps[net]) - 0.15, max(taps[net]) + 0.15, y, 0.3)

    # rails, wells and ties
    tie_rail(canvas.frame(0, 4.0), 445.0, 487.6, "ptap1")
    canvas.rect("Metal1", 446.6, VDD_BOTTOM - 0.05, 484.0, VDD_BOTTOM + 1.85)
    canvas.place("ntap1", {"w": "30.4u", "l": "1u"}, 446.9, VDD_BOTTOM + 0.4)
    canvas.rect("NWell", 446.2, P_GATE - 0.4, 478.0, VDD_BOTTOM + 2.35)
    canvas.rect("ThickGateOx", 446.2, 3.7, 481.0, 26.8)
    canvas.via("Metal1", "TopMetal2", 483.0, VDD_BOTTOM + 0.9, columns=2, rows=2, current=1.0)

    def riser(x, y1, y2):
        canvas.vwire("Metal4", x, y1 - 0.15, y2 + 0.15, 0.3)

    # gate: xgatep's drain up to the switch's gate bar
    canvas.via("Metal1", "Metal4", 447.93, 19.3)
    canvas.vwire("Metal4", 447.8, 19.1, gate_foot[1] + 0.2, 0.4)
    # kick, SUM and IREF out to their lines
    canvas.via("Metal1", "Metal4", 453.93, 23.3)
    riser(453.93, 23.3, LINES["kick"])
    canvas.via("Metal3", "Metal4", 453.93, LINES["kick"])
    canvas.via("Metal1", "Metal4", 456.15, 17.2)
    riser(456.15, 17.2, LINES["SUM"])
    canvas.via("Metal3", "Metal4", 456.15, LINES["SUM"])
    canvas.via("Metal1", "Metal4", 456.98, 8.1)
    riser(456.98, 8.1, LINES["IREF"])
    canvas.via("Metal3", "Metal4", 456.98, LINES["IREF"])
    # nor: xnorp1's drain to xnorp2's source
    canvas.rect("Metal1", 459.85, P_BOTTOM + 4.0, 462.23, P_BOTTOM + 4.3)
    # EN from its pin at the lower edge
    canvas.vwire("Metal4", 452.0, 0.0, TRACKS["EN"] + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", 452.0, TRACKS["EN"])
    # delayed: track to xdelay's upper head and xdelaycap's line
    riser(448.9, TRACKS["delayed"], LINES["delayed"])
    canvas.via("Metal3", "Metal4", 448.9, TRACKS["delayed"])
    canvas.via("Metal3", "Metal4", 448.9, LINES["delayed"])
    canvas.place("rppd", {"w": "0.5u", "l": "36u", "b": 0}, 488.3, 5.0)     # xdelay
    canvas.via("Metal1", "Metal3", 488.55, 4.72)
    canvas.vwire("Metal3", 488.55, 4.57, TRACKS["enb"] + 0.15, 0.3)
    canvas.via("Metal1", "Metal3", 488.55, 41.28)
    canvas.vwire("Metal3", 488.55, LINES["delayed"] - 0.2, 41.43, 0.3)
    # PULSE and PULSEB out to their risers
    canvas.via("Metal3", "Metal4", 445.9, TRACKS["PULSE"])
    canvas.via("Metal3", "Metal4", PULSEB_RISER, TRACKS["PULSEB"])

    # clampbase: xclampoff's drain, xclampon's source, xclamp's base
    canvas.rect("Metal1", 471.9, 5.85, 472.06, N_TOP - 1.0)
    canvas.rect("Metal1", 471.9, 5.85, 476.23, 6.15)
    canvas.rect("Metal1", 476.07, 5.85, 476.23, N_TOP - 2.0)
    canvas.via("Metal1", "Metal4", 474.0, 6.0)
    riser(474.0, 6.0, 38.62)
    canvas.via("Metal1", "Metal4", 474.0, 38.62)
    # xclamp npn13G2 Nx=10: collector on VB1's line, base to clampbase,
    # emitter to the VSS riser
    canvas.place("npn13G2", {"Nx": 10}, 451.0, 39.76)
    canvas.rect("Metal1", 468.5, 38.5, 474.2, 38.74)
    canvas.via("Metal1", "Metal3", 460.0, LINES["VB1"])
    canvas.rect("Metal2", 444.1, 39.25, 450.2, 40.25)
    canvas.via("Metal1", "Metal2", 444.24, 39.75, columns=2, rows=2, current=0.6)

    # VB1: xclampon's drain and xcharger1's upper head
    canvas.via("Metal1", "Metal4", 476.98, 8.1)
    riser(476.98, 8.1, 45.3)
    canvas.via("Metal3", "Metal4", 476.98, LINES["VB1"])
    canvas.hwire("Metal4", 476.83, 485.25, 45.3, 0.3)
    canvas.place("rppd", {"w": "1u", "l": "7u", "b": 0}, 484.6, 38.0)      # xcharger1
    canvas.via("Metal1", "Metal4", 485.1, 45.28)
    # charge1: xcharge1's drains to xcharger1's lower head
    for x in [471.93, 473.49]:
        canvas.via("Metal1", "Metal2", x, 25.6)
        canvas.vwire("Metal2", x, 25.5, 31.15, 0.3)
    canvas.hwire("Metal2", 471.78, 485.25, 31.0, 0.3)
    canvas.vwire("Metal2", 485.1, 30.85, 37.82, 0.3)
    canvas.via("Metal1", "Metal2", 485.1, 37.72)
    # charge3 and VB3 on xcharger3
    canvas.place("rppd", {"w": "1u", "l": "7.5u", "b": 0}, 482.0, 33.0)    # xcharger3
    canvas.via("Metal1", "Metal2", 476.93, 25.6)
    canvas.vwire("Metal2", 476.93, 25.5, 30.3, 0.3)
    canvas.via("Metal2", "Metal3", 476.93, 30.2)
    canvas.hwire("Metal3", 476.78, 482.65, 30.2, 0.3)
    canvas.vwire("Metal3", 482.5, 30.05, 32.82, 0.3)
    canvas.via("Metal1", "Metal3", 482.5, 32.72)
    canvas.vwire("Metal3", 482.5, 40.68, LINES["VB3"] + 0.2, 0.3)
    canvas.via("Metal1", "Metal3", 482.5, 40.78)
    # RAIL: xdown's drain to a finger of the switch's drain plate
    canvas.via("Metal1", "Metal4", 479.98, 8.1)
    riser(479.98, 8.1, LINES["RAIL"])
    canvas.via("Metal3", "Metal4", 479.98, LINES["RAIL"])
    canvas.hwire("Metal3", 460.3, 480.18, LINES["RAIL"], WIRE)
    canvas.rect("Metal3", 460.3, LINES["RAIL"] - 0.2, 461.3, SWITCH_Y)


def sleep_capacitors(canvas, nets):
    """xkick and xdelaycap, and the lines from the left into the logic."""
    # xkick cap_cmim 48u x 48u: SUM on top, down to the mirror's sum bus;
    # kick below, out to the right
    canvas.place("cmim", {"w": "48u", "l": "48u"}, KICK_X, KICK_Y)
    canvas.rect("TopMetal1", KICK_X - 4.5, 6.5, KICK_X + 0.2, 9.5)
    canvas.via("Metal3", "TopMetal1", KICK_X - 3.3, 8.0)
    mirror_x, mirror_y = nets["mirror"]
    canvas.vwire("Metal3", KICK_X - 3.3, 7.9, mirror_y + PMOS_BUS_Y["sum"] + 0.2, WIRE)
    canvas.rect("Metal5", KICK_X + 48.5, LINES["kick"] - 2.0, KICK_X + 51.3, LINES["kick"] + 2.0)
    canvas.via("Metal3", "Metal5", KICK_X + 50.1, LINES["kick"])
    # xdelaycap cap_cmim 40u x 40u: delayed on top, VSS below to the riser
    canvas.place("cmim", {"w": "40u", "l": "40u"}, DELAY_X, DELAY_Y)
    canvas.rect("TopMetal1", DELAY_X + 39.0, LINES["delayed"] - 1.5, DELAY_X + 44.2,
                LINES["delayed"] + 1.5)
    canvas.via("Metal3", "TopMetal1", DELAY_X + 43.1, LINES["delayed"])
    canvas.rect("Metal5", DELAY_X + 40.5, 8.0, BIAS_RIGHT + 1.6, 12.0)
    canvas.via("Metal1", "Metal5", BIAS_RIGHT + 0.8, 10.0, columns=3, rows=3)

    # lines in on Metal3
    x_iref = nets["IREF"][1]
    canvas.vwire("Metal4", x_iref, 18.0, LINES["IREF"] + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", x_iref, LINES["IREF"])
    canvas.hwire("Metal3", x_iref - 0.2, 457.18, LINES["IREF"], WIRE)
    canvas.hwire("Metal3", KICK_X + 49.9, 454.13, LINES["kick"], WIRE)
    canvas.hwire("Metal3", DELAY_X + 42.9, 488.7, LINES["delayed"], WIRE)
    for net, bus, end in [("SUM", "sum", 456.35), ("VB1", "VB1", 477.18), ("VB3", "VB3", 482.7)]:
        assert mirror_y + 2 * PMOS_ROW + PMOS_BUS_Y[bus] == LINES[net]
        canvas.hwire("Metal3", mirror_x - 0.2, end, LINES[net], WIRE)


# ==============================================================================
# Sleep: RAIL pad
# ==============================================================================

def rail_pad(canvas):
    """RAIL's pad for Lpk between Q1's and Q2's rows: xcvddc's top plate
    meets xcbypb's bottom plate across the rows' 3 um gap, and that plate
    reaches the pad on a Metal5 finger and TopMetal1. Returns the pad."""
    # four tabs of 11 TopVia1 each, drawn cut by cut: the via PCell's 1.64 um
    # pad does not fit. 9 um runs keep Metal5 0.27 um from the supply row's
    # VSS plates (M5.e; M5.f wants 0.6 past 10 um) and TopMetal1 1.7 um
    # from xcbypb's plate.
    plate_top = ROW_SUPPLY_Y + 57.68 - 0.49
    cut = 194.65
    for x in [139.0, 152.5, 166.0, 179.5]:
        check_cuts("Metal5", "TopMetal1", 0, 11, 0, PAD_MA / 4, canvas.absolute(x, cut))
        for index in range(11):
            left = x - 4.41 + 0.84 * index
            canvas.rect("TopVia1", left, cut, left + 0.42, cut + 0.42)
        canvas.rect("Metal5", x - 4.51, cut - 0.1, x + 4.51, ROW_RF_TOP - 57.68)
        canvas.rect("TopMetal1", x - 4.83, plate_top - 0.2, x + 4.83, cut + 0.84)
    canvas.strap("Metal5", 163.5, ROW_RF_TOP - 0.4, 170.9, 263.5, PAD_MA, "RAIL finger to its pad")
    canvas.via("Metal5", "TopMetal1", 167.2, 259.5, top_columns=7, top_rows=7, current=PAD_MA)
    canvas.strap("TopMetal1", 163.9, 255.6, 171.7, 273.5, PAD_MA, "RAIL up to its pad")
    canvas.via("TopMetal1", "TopMetal2", 167.8, 269.5, top2_columns=4, top2_rows=4,
               current=PAD_MA)
    canvas.rect("TopMetal2", 163.8, 265.5, 171.8, 273.5)
    return ("TopMetal2", 167.8, 269.5)


# ==============================================================================
# Sleep: follower on X
# ==============================================================================
# xhelper lies under xccpl, beside xcbypb, whose plates are X (top) and RAIL
# (bottom): its emitters reach the top plate on a TopMetal1 tab from their
# middle, its collector the bottom plate on Metal5. xhelperoff and xhelperon
# stand in a column on its left, the PMOS in its own well on RAIL. VB2 and
# PULSEB come in from the right column between the supply row and the RF
# capacitors.
HELPER_X, HELPER_Y = 108.0, 206.0  # xhelper's first emitter, its centre line
HELPER_MOS_X  = 100.0       # xhelperoff and xhelperon
HELPER_MA     = 5.5         # at most Q1's current, which X gives while Q2 lags
PULSEB_LINE   = 195.9       # Metal2, between the capacitor rows' plates
VB2_LINE      = 195.2       # Metal3
VB2_RISER     = 399.0       # xcap2's landing up to rb2
BYPASS_X      = 130.91      # xcbypb's left edge; plates 0.49 in, 0.6 out


def helper(canvas):
    """xhelper npn13G2 Nx=10, xhelperon and xhelperoff (sleep.sp)."""
    x0, y0 = HELPER_X, HELPER_Y
    base, collector = canvas.place("npn13G2", {"Nx": 10}, x0, y0).metal1()
    middle = snap_x(collector)

    # RAIL: collector up to a Metal5 strap onto xcbypb's bottom plate
    canvas.rect("Metal1", collector.left, collector.bottom, collector.right, y0 + 3.0)
    canvas.via("Metal1", "Metal5", middle, y0 + 2.6, columns=columns(collector.width() - 0.2),
               current=HELPER_MA)
    canvas.strap("Metal5", x0 - 1.0, y0 + 2.0, BYPASS_X + 0.1, y0 + 6.2, HELPER_MA,
                 "RAIL to xhelper")
    # X: emitters from their middle up to a tab onto xcbypb's top plate
    canvas.via("Metal2", "TopMetal1", middle, y0, columns=5, rows=3, top_columns=4,
               current=HELPER_MA)
    canvas.strap("TopMetal1", middle - 2.0, y0 - 1.0, BYPASS_X + 1.1, y0 + 1.0, HELPER_MA,
                 "X to xhelper")
    # substrate tie under the row, to the VSS grid overhead
    canvas.place("ptap1", {"w": "10u", "l": "1u"}, x0 + 3.0, y0 - 5.0)
    canvas.via("Metal1", "TopMetal2", x0 + 8.0, y0 - 4.5, columns=2, rows=2)

    # xhelperoff nmosHV 1u x 0.45u: hbase right, X left, gate below
    mx = HELPER_MOS_X
    ny, py = y0 - 2.8, y0 - 0.4
    canvas.place("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, mx, ny)
    canvas.rect("GatPoly", mx + 0.34, ny - 1.05, mx + 0.79, ny)
    canvas.via("GatPoly", "Metal1", mx + 0.565, ny - 0.85)
    canvas.rect("Metal1", mx - 0.95, ny - 0.93, mx + 0.695, ny - 0.77)
    canvas.via("Metal1", "Metal2", mx - 0.8, ny - 0.85)
    # xhelperon pmosHV 4u x 0.4u: hbase right, VB2 left, gate above
    canvas.place("pmosHV", {"w": "4u", "l": "0.4u", "ng": 1}, mx, py)
    canvas.rect("GatPoly", mx + 0.34, py + 4.0, mx + 0.74, py + 4.85)
    canvas.via("GatPoly", "Metal1", mx + 0.54, py + 4.6)
    canvas.rect("Metal1", mx - 0.95, py + 4.52, mx + 0.67, py + 4.68)
    canvas.via("Metal1", "Metal2", mx - 0.8, py + 4.6)
    canvas.rect("ThickGateOx", mx - 0.7, ny - 1.3, mx + 1.8, py + 4.9)
    # its well on RAIL: a tie above, up to the strap
    canvas.place("ntap1", {"w": "2u", "l": "1u"}, mx - 0.5, py + 5.4)
    canvas.rect("NWell", mx - 1.0, py - 0.62, mx + 2.0, py + 6.8)
    canvas.via("Metal1", "Metal5", mx + 0.5, py + 5.9)
    canvas.rect("Metal5", mx - 0.5, y0 + 2.0, x0 - 1.0, y0 + 6.2)

    # hbase: both right strips, on to the base bar
    canvas.rect("Metal1", mx + 0.85, ny + 0.9, mx + 1.06, py + 0.1)
    canvas.rect("Metal1", mx + 0.85, base.bottom, base.left + 0.05, base.top)
    # X: xhelperoff's left strip to the emitter bar on Metal2
    canvas.via("Metal1", "Metal2", mx + 0.15, ny + 0.5)
    canvas.hwire("Metal2", mx, x0 - 1.45, ny + 0.5, 0.3)
    canvas.rect("Metal2", x0 - 1.75, ny + 0.35, x0 - 0.9, y0 + 0.77)
    # VB2: xhelperon's left strip down to its line
    canvas.via("Metal1", "Metal3", mx + 0.15, py + 2.0)
    canvas.vwire("Metal3", mx + 0.15, VB2_LINE - 0.15, py + 2.15, 0.3)
    canvas.hwire("Metal3", mx, VB2_RISER + 0.15, VB2_LINE, 0.3)
    canvas.via("Metal3", "Metal4", VB2_RISER, VB2_LINE)
    # PULSEB: both gates down to its line, which rises in the right column
    canvas.vwire("Metal2", mx - 0.8, PULSEB_LINE - 0.15, py + 4.7, 0.3)
    canvas.hwire("Metal2", mx - 0.95, PULSEB_RISER + 0.15, PULSEB_LINE, 0.3)
    canvas.via("Metal2", "Metal4", PULSEB_RISER, PULSEB_LINE)
    canvas.vwire("Metal4", PULSEB_RISER, TRACKS["PULSEB"] - 0.15, PULSEB_LINE + 0.15, 0.3)


# ==============================================================================
# Core
# ==============================================================================
# Bias strip at the bottom, its capacitors over it, then the supply row, the
# RF capacitors and the RF strip at the top. The RF capacitors sit under the
# devices they serve, their plates reaching the strip on TopMetal1 (top
# plates) and Metal5 (bottom plates) across a channel that holds a tie rail
# and X's strap.
ROW_SUPPLY_Y = 136.0        # lower edge of the supply row
ROW_RF_TOP   = 254.38       # upper edge of the RF capacitor row
CHANNEL_RAIL = (255.45, 257.05)
X_STRAP      = (257.6, 261.6)
C_PAD_Y      = 274.0            # collector pads above their bands, off the emitters
VB3_LINE     = (261.5, 263.5)   # Metal3, Q3's base band to xcap3b and xdiode3
PORTS = ["VDD", "VSS", "EN", "RAIL", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VB1", "B1",
         "E1", "C1", "X", "CP", "B2", "E2", "PK", "C3", "VC3F", "E3", "E3FEED", "RFOUT"]

# side, top plate, bottom plate, left edge
RF_CAPS = [
    (57.68, "X", "VSS", 9.0),           # xcbypa (stack.sp)
    (14.5, "B1", "E1", 71.05),          # xcbe, centred where the 15.24 um one was
    (36.99, "C1", "CP", 89.92),         # xccpl
    (57.68, "X", "RAIL", 130.91),       # xcbypb
    (57.68, "C2", "E3", 192.59),        # xcc3a (buffer.sp)
    (57.68, "C2", "E3", 254.27),        # xcc3b
    (57.88, "C3", "RFOUT", 315.95),     # xcout
    (58.0, "VB3", "VSS", 381.83)]       # xcap3b (bias.sp), Q3's base decoupling


def tab(canvas, x, y_top, current, note):
    """TopMetal1 strap 5 um wide from an RF capacitor's top plate up to y_top."""
    canvas.strap("TopMetal1", x - TAB_HALF, ROW_RF_TOP - 0.8, x + TAB_HALF, y_top, current,
                 note)


def band_stack(canvas, x, y, current):
    """TopMetal1 down to a 3 um Metal3 collector band: 60 cuts, 15 TopVia1."""
    canvas.via("Metal3", "TopMetal1", x, y, columns=10, rows=6, top_columns=5, top_rows=3,
               current=current)


def rf_row(canvas):
    """The RF capacitors, their plates to the strip and the ports on them."""
    ports = {}
    for side, top, bottom, x in RF_CAPS:
        canvas.place("cmim", {"w": "%gu" % side, "l": "%gu" % side}, x, ROW_RF_TOP - side)
        if bottom == "VSS":
            # plate up to the channel's tie rail
            # the plate's own return to the VSS grid; xcap3b's, past the
            # tie rail, inside the grid's corner by re3
            finger = snap(x + side * (0.8 if top == "VB3" else 0.2))
            if top == "VB3":
                # xcap3b's return beside the grid's corner by re3, 14 um wide:
                # it decouples Q3's base
                canvas.rect("Metal5", finger - 8.2, ROW_RF_TOP, finger + 5.8, 262.0)
                canvas.rect("TopMetal1", finger - 8.2, 256.0, finger + 5.8, 262.4)
                canvas.rect("TopMetal2", finger - 8.2, 248.0, finger + 5.8, 262.0)
                canvas.via("Metal5", "TopMetal2", finger - 1.2, 259.0, top_columns=16,
                           top_rows=6, top2_columns=7, top2_rows=3)
                continue
            if top == "X":
                # xcbypa's return, 17 um wide: it closes X's bypass
                canvas.rect("Metal5", finger - 8.5, ROW_RF_TOP, finger + 8.5, 263.0)
                canvas.rect("TopMetal1", finger - 8.65, 255.7, finger + 8.65, 263.0)
                canvas.via("Metal1", "Metal5", finger, sum(CHANNEL_RAIL) / 2, columns=3, rows=3)
                canvas.rect("TopMetal2", finger - 8.5, 248.0, finger + 8.5, 263.0)
                canvas.via("Metal5", "TopMetal2", finger, 259.3, top_columns=20, top_rows=8,
                           top2_columns=8, top2_rows=3)
                continue
            canvas.rect("Metal5", finger - 2.2, ROW_RF_TOP, finger + 2.2, 259.4)
            if top != "VB3":
                canvas.via("Metal1", "Metal5", finger, sum(CHANNEL_RAIL) / 2, columns=3, rows=3)
                canvas.rect("TopMetal2", finger - 4.0, 248.0, finger + 4.0, 261.6)
            canvas.via("Metal5", "TopMetal2", finger, 258.3, top_columns=4, top_rows=2,
                       top2_columns=2, top2_rows=2)
    tie_rail(canvas.frame(0, sum(CHANNEL_RAIL) / 2 - (RAIL_BOTTOM + RAIL_TOP) / 2), 2.0, 418.0,
             "ptap1")

    # ---- X: both bypass tops on a strap of Metal2 to Metal5 in the channel,
    # its layers joined by stacks along it, the pad midway ---------------------
    # Each plate's tab stands at its end nearest the pad, 9 um wide. Metal4
    # and Metal5 keep out from under B1, E1, C1 and CP where those come
    # close above, and the strap widens down to the plates only where
    # nothing of theirs lies over it nor the diodes' VSS stack beside it.
    x_middle = sum(X_STRAP) / 2
    canvas.rect("Metal2", 56.0, X_STRAP[0], 142.0, X_STRAP[1] + 1.3)
    canvas.rect("Metal3", 56.0, X_STRAP[0], 142.0, X_STRAP[1])
    for x1, x2 in [(56.0, 79.5), (89.5, 110.0), (114.0, 116.5), (125.5, 142.0)]:
        for layer in ["Metal2", "Metal3", "Metal4"]:
            canvas.rect(layer, x1, 255.3, x2, X_STRAP[1])
    for x1, x2 in [(89.5, 116.5)]:
        canvas.rect("Metal4", x1, X_STRAP[0], x2, X_STRAP[1])
    for x1, x2 in [(56.0, 68.5), (92.9, 99.8), (108.3, 116.2), (126.0, 142.0)]:
        canvas.rect("Metal5", x1, X_STRAP[0], x2, X_STRAP[1])
    for x in [66.0, 110.0, 114.4, 129.0]:
        canvas.via("Metal2", "Metal5", x, x_middle, columns=8, rows=8)
    for x in [74.0, 91.5, 104.0]:
        canvas.via("Metal2", "Metal4", x, x_middle, columns=8, rows=8)
    for x in [84.0, 121.0]:
        canvas.via("Metal2", "Metal3", x, x_middle, columns=8, rows=8)
    for x1, x2, x in [(57.1, 66.1, 61.6), (131.5, 140.5, 136.0)]:
        canvas.strap("TopMetal1", x1, ROW_RF_TOP - 0.8, x2, X_STRAP[1], 0.0, "X tab")
        canvas.via("Metal2", "TopMetal1", x, x_middle, columns=8, rows=8, top_columns=10,
                   top_rows=4)
    # pad: TopMetal1 from E1's to xccpl's tab, TopMetal2 one TopVia2 pitch
    # larger than the cuts
    canvas.via("Metal2", "TopMetal1", 96.3, x_middle, columns=8, rows=8, top_columns=7,
               top_rows=4)
    canvas.rect("TopMetal1", 93.1, 256.0, 99.4, 262.5)
    canvas.via("TopMetal1", "TopMetal2", 96.5, x_middle, top2_columns=3, top2_rows=3)
    canvas.rect("TopMetal2", 93.55, x_middle - 2.95, 99.45, x_middle + 2.95)
    ports["X"] = ("TopMetal2", 96.5, x_middle)

    # ---- Q1: B1 and E1 from xcbe, C1 from xccpl, CP at xccpl's bottom ---------
    # B1: the base band widened under its stack, clear of the X strap
    b_band = RF_Y + B_MID
    canvas.rect("Metal3", 70.0, X_STRAP[1] + 0.7, 77.3, RF_Y + BAND_B[1])
    tab(canvas, 74.0, RF_Y + BAND_B[1], 0.0, "B1 tab")
    canvas.via("Metal3", "TopMetal1", 74.0, 264.0, columns=8, rows=8, top_columns=5,
               top_rows=3)
    ports["B1"] = pad(canvas, "TopMetal1", 74.0, x_middle, 0.0, top2=4, top2_rows=3)
    # E1: Q1's 5.5 mA from the plate's centre down to xcbe and up to the pad;
    # the strap and a patch under the pad rise to one TopMetal1 plate
    canvas.strap("Metal5", 80.0, ROW_RF_TOP, 86.3, RF_Y + E_PLATE[0] + 0.1, 5.5,
                 "E1 from xcbe")
    canvas.rect("Metal5", 83.5, 262.9, 91.0, RF_Y + E_PLATE[1])
    canvas.via("Metal5", "TopMetal1", 83.15, 259.7, top_columns=7, top_rows=8, current=5.5)
    canvas.via("Metal5", "TopMetal1", 87.0, 265.95, top_columns=8, top_rows=6, current=5.5)
    canvas.rect("TopMetal1", 79.9, 256.0, 91.4, 271.9)
    ports["E1"] = pad(canvas, "TopMetal1", Q1_MIDDLE, RF_Y + E_MID, 5.5, top2=4)
    c_band = RF_Y + C_MID
    tab(canvas, 104.0, C_PAD_Y + 3.0, 5.5, "C1 tab")
    band_stack(canvas, 104.0, c_band, 5.5)
    ports["C1"] = pad(canvas, "TopMetal1", 104.0, C_PAD_Y, 5.5)
    canvas.rect("Metal5", 118.0, ROW_RF_TOP, 124.0, X_STRAP[1] + 1.0)
    ports["CP"] = pad(canvas, "Metal5", 121.0, x_middle, 0.0, top_columns=7, top_rows=7,
                      top2=4, top2_rows=3)

    # diodes' return: the channel rail meets the VSS grid beside E1's pad,
    # its TopVia2 above the plate's 1.64 um TopMetal1 spacing
    canvas.via("Metal1", "TopMetal1", 112.0, 256.7, columns=3, rows=2, current=0.22)
    canvas.rect("TopMetal1", 111.15, 256.7, 112.85, 258.5)
    canvas.via("TopMetal1", "TopMetal2", 112.0, 258.5, current=0.22)
    canvas.rect("TopMetal2", 109.0, 248.0, 115.0, 259.5)
    ports["VSS"] = ("TopMetal2", 112.0, 258.5)

    # ---- Q2: C2 to xcc3a and xcc3b, E2 and B2 pads ---------------------------
    for x in C2_TABS:
        tab(canvas, x, c_band + 1.2, 0.0, "C2 tab")
        band_stack(canvas, x, c_band, 2.75)
    # the band doubled on Metal4 and Metal5 from tab to tab
    for layer in ["Metal4", "Metal5"]:
        canvas.rect(layer, 219.2, RF_Y + BAND_C[0], 285.4, RF_Y + BAND_C[1])
    for x in [228.0, 236.0, 244.0, 252.0, 260.0, 268.0, 276.0]:
        canvas.via("Metal3", "Metal5", x, c_band, columns=16, rows=6, current=2.75)
    # E2 as E1: a patch under the pad rises to TopMetal1
    canvas.rect("Metal5", Q2_MIDDLE - 3.75, 262.9, Q2_MIDDLE + 3.75, RF_Y + E_PLATE[1])
    # six columns, clear of the plate's TopVia1 over xq2c and xq2d
    canvas.via("Metal5", "TopMetal1", Q2_MIDDLE, 265.95, top_columns=6, top_rows=6, current=5.5)
    canvas.rect("TopMetal1", Q2_MIDDLE - 4.0, 262.7, Q2_MIDDLE + 4.0, 271.9)
    ports["E2"] = pad(canvas, "TopMetal1", Q2_MIDDLE, RF_Y + E_MID, 5.5, top2=4)
    canvas.rect("Metal3", 246.0, 260.8, 254.0, RF_Y + BAND_B[1])
    ports["B2"] = pad(canvas, "Metal3", 250.0, 262.6, 0.0, rows=6, top_rows=3)

    # ---- Q3: E3 from both xcc3 bottoms, at least 5 um wide ------------------
    canvas.rect("Metal5", 249.5, 210.0, 255.0, 240.0)
    canvas.strap("Metal5", 300.0, ROW_RF_TOP, 312.5, 262.2, 4.8, "E3 from xcc3b")
    # E3: the Cc3 current enters Q3's emitter plate at its centre, where the pad is
    # The feed keeps 2.2 um above xcout's RFOUT plate and the plate stops short
    # of the C3 tab: each fF from Q3's output to its input costs k at 20 GHz.
    canvas.strap("Metal5", 300.0, 257.2, 354.0, 262.2, 4.8, "E3 feed, 5 um")
    canvas.rect("Metal5", 300.0, ROW_RF_TOP, 312.5, 257.2)
    canvas.strap("Metal5", 340.0, 257.2, 354.0, RF_Y + E_PLATE[1], 4.8, "E3 feed up to Q3, 14 um")
    canvas.strap("Metal5", 319.0, RF_Y + E_PLATE[0], 362.0, RF_Y + E_PLATE[1], 2.4,
                 "E3 plate over Q3, each half")
    for x in [327.0]:
        canvas.via("Metal4", "Metal5", x, RF_Y, columns=6, rows=3, current=2.4)
    canvas.via("Metal4", "Metal5", Q3_MIDDLE, RF_Y, columns=10, rows=3, current=4.8)
    ports["E3"] = pad(canvas, "Metal5", Q3_MIDDLE, RF_Y - 1.35, 4.8)
    # C3: xcout's top to Q3's collector band, RFOUT at its bottom plate
    tab(canvas, 368.0, C_PAD_Y + 3.0, 4.8, "C3 tab")
    band_stack(canvas, 368.0, c_band, 4.8)
    ports["C3"] = pad(canvas, "TopMetal1", 368.0, C_PAD_Y, 4.8, top2=4)
    # RFOUT low in the channel: the plate's edge strap doubled on TopMetal1
    # between the plates' 1.64 um spacings, the pad above them
    canvas.rect("Metal5", 373.8, 230.0, 380.5, 261.2)
    canvas.rect("TopMetal1", 375.55, 231.0, 380.2, 262.0)
    canvas.rect("TopMetal1", 372.6, 256.1, 380.2, 262.0)
    canvas.via("Metal5", "TopMetal1", 377.87, 243.0, top_columns=5, top_rows=28)
    canvas.via("TopMetal1", "TopMetal2", 376.4, 259.05, top2_columns=3, top2_rows=3)
    canvas.rect("TopMetal2", 373.45, 255.5, 379.35, 262.0)
    ports["RFOUT"] = ("TopMetal2",) + canvas.absolute(376.3, 258.0)
    # VB3: xcap3b's top to a 2 um Metal3 line that reaches Q3's base band
    tab(canvas, 386.0, VB3_LINE[1], 0.0, "VB3 tab")
    canvas.via("Metal3", "TopMetal1", 386.0, sum(VB3_LINE) / 2, columns=16, rows=4,
               top_columns=5, top_rows=2)
    # doubled on Metal4 from Q3's base band to the tab, and a Metal5 patch
    # under the tab with TopVia1 of its own
    canvas.rect("Metal4", 370.0, VB3_LINE[0], 390.0, VB3_LINE[1])
    canvas.via("Metal3", "Metal4", 372.5, sum(VB3_LINE) / 2, columns=10, rows=4)
    canvas.rect("Metal5", 383.6, 256.0, 388.4, VB3_LINE[1] - 0.2)
    canvas.via("Metal5", "TopMetal1", 386.0, 258.9, top_columns=5, top_rows=6)
    canvas.rect("Metal3", 319.0, VB3_LINE[0], 375.2, RF_Y + BAND_B[1])
    # VC3F: from xrfeed up the right column on TopMetal1 to the floor devices'
    # collector band (4.8 mA, 5 um)
    c_top = RF_Y + 5.5
    canvas.strap("TopMetal1", 449.0, 180.0, 454.0, c_top + 4.5, 4.8, "VC3F up the right column")
    canvas.strap("TopMetal1", 405.0, c_top, 454.0, c_top + 4.5, 4.8, "VC3F to the floor devices")
    band_stack(canvas, 410.67, c_band, 3.0)
    ports["VC3F"] = pad(canvas, "TopMetal1", 410.67, C_PAD_Y, 4.8, top2=4)
    return ports


def supply_grid(canvas, pmos_left):
    """VDD, RAIL and VSS on TopMetal2: combs that never cross. VSS comes
    down the left edge to the DAC and across the RF row to re3's star; VDD
    comes down the right edge to the PMOS mirror and the rail switch's
    sources; RAIL leaves the switch's drains across the supply row."""
    # TopMetal2 wider than 30 um needs slits (Slt.c), so the wide straps are
    # pairs of 17 to 25 um with 5 um between them (TM2 wide spacing).
    # VSS: left spine, DAC, RF row and re3's corner (5 mA, 8 um and more)
    canvas.strap("TopMetal2", 0.0, 2.0, 8.0, 250.0, 5.0, "VSS spine")
    for y1, y2 in [(2.0, 19.0), (24.0, 42.0)]:
        canvas.strap("TopMetal2", 0.0, y1, pmos_left - 6.0, y2, 0.2, "VSS over the DAC")
    for y1, y2 in [(198.0, 221.5), (226.5, 250.0)]:
        canvas.strap("TopMetal2", 0.0, y1, 440.0, y2, 5.0, "VSS over the RF row")
    canvas.strap("TopMetal2", 418.0, 198.0, 446.0, 258.0, 5.0, "VSS to re3's star")
    # VDD: right spine over the switch's sources, mirror (11.2 mA, 20 um)
    canvas.strap("TopMetal2", 470.0, 2.0, 490.0, SWITCH_Y + switch_length() + 2.8,
                 SWITCH_MA + 0.5, "VDD spine")
    for y1, y2 in [(2.0, 19.0), (24.0, 42.0)]:
        canvas.strap("TopMetal2", pmos_left, y1, 490.0, y2, 0.5, "VDD over the mirror")
    # RAIL: over the switch's drains and xrfeed, then across the supply row
    # to the decoupling and the pad's link (5 um from the spine, TM2.bR)
    canvas.strap("TopMetal2", 447.0, SWITCH_Y - 2.0, 465.0, 192.0, SWITCH_MA,
                 "RAIL over the switch")
    for y1, y2 in [(138.5, 161.5), (166.5, 192.0)]:
        canvas.strap("TopMetal2", 14.0, y1, 465.0, y2, PAD_MA, "RAIL over the supply row")
    # left edge's Metal1 to the VSS spine
    for y in [60.0, 140.0, 200.0, 250.0]:
        canvas.via("Metal1", "TopMetal2", 1.8, y, columns=2, rows=2)


def core(canvas):
    labels = {}
    nets = bias(canvas)
    for port in ["IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]:
        labels[port] = [nets[port]]

    # supply row, tabs down: RAIL decoupling, then VC3F's next to xrfeed
    supply = canvas.frame(9.0, ROW_SUPPLY_Y)
    supply_points, _ = cap_row(supply, [
        (57.68, "RAIL", "VSS"),         # xcvdda (lna_core.sp)
        (57.68, "RAIL", "VSS"),         # xcvddb
        (57.68, "RAIL", "VSS"),         # xcvddc, the pad's link above it
        (57.68, "RAIL", "VSS"),         # xcvddd
        (57.68, "VC3F", "VSS"),         # xcvc3a (buffer.sp)
        (57.68, "VC3F", "VSS"),         # xcvc3b
        (57.68, "VC3F", "VSS")], drop_y=-5.0)  # xcvc3c
    # VSS strap in the supply row's channel, under 5 um to keep 2 um from VDD
    canvas.strap("TopMetal2", 0.0, 128.5, 445.0, 133.5, 0.0, "VSS in the supply channel")
    middle_y = 150.0
    for index in range(4):
        x = snap(9.0 + index * 61.68 + 57.68 / 2)
        canvas.via("TopMetal1", "TopMetal2", x, middle_y, top2_columns=7, top2_rows=7,
                   current=PAD_MA if index == 2 else None)
    # VC3F plates joined on TopMetal1, on to xrfeed and up to xcvc3d
    for x in [312.5, 374.18]:
        canvas.strap("TopMetal1", x, 150.0, x + 5.8, 180.0, 4.8, "VC3F between plates")
    # xcvc3d in the bias row joined to xcvc3b
    canvas.rect("TopMetal1", 342.0, 108.0, 352.0, 137.0)
    feed_points = feed(canvas, 462.0, 166.0)
    canvas.strap("TopMetal1", 436.0, 160.0, feed_points["VC3F"][0] + 2.0, 180.0, 4.8,
                 "VC3F to xrfeed")

    ports = rf_row(canvas)
    rf = canvas.frame(0.0, RF_Y)
    stack_points = stack(rf)
    buffer_points = buffer(rf)
    for net, point in ports.items():
        labels.setdefault(net, []).append(point)

    def at(points, net):
        x, y = points[net]
        return x, RF_Y + y

    # ---- sleep: rail switch, logic, RAIL's pad ---------------------------------
    gate_foot = rail_switch(canvas)
    canvas.strap("Metal5", nets["RAIL"][0] - 1.5, nets["RAIL"][1] - 2.0, SWITCH_X - 40.0,
                 nets["RAIL"][1] + 2.0, 0.1, "RAIL to xcap2, the divider")
    sleep_capacitors(canvas, nets)
    sleep_logic(canvas, gate_foot)
    labels["RAIL"] = [rail_pad(canvas)]
    helper(canvas)
    labels["EN"] = [("Metal4", 452.0, 0.5)]
    # PULSE up the right column to xshort3, clear of the star's stack
    x, y = at(buffer_points, "PULSE")
    canvas.vwire("Metal4", 445.9, TRACKS["PULSE"] - 0.15, 251.15, 0.3)
    canvas.hwire("Metal4", 445.75, x + 0.15, 251.0, 0.3)
    canvas.vwire("Metal4", x, 250.85, y + 0.15, 0.3)

    # ---- TopMetal2 grid and its labels, where each current enters ---------------
    pmos_left = nets["VDD"][1] - 66.5
    supply_grid(canvas, pmos_left)
    labels["VDD"] = [("TopMetal2", 480.0, 100.0), nets["VDD"]]
    labels["VSS"] = [ports["VSS"], buffer_points["VSS"], nets["VSS"]]
    labels["PK"] = [stack_points["PK"]]
    labels["E3FEED"] = [buffer_points["E3FEED"]]

    # ---- bias nets up to the strip -------------------------------------------
    # VB1: diodes down to the bias row's VB1 line (Metal4 at y 45.5)
    x, y = at(stack_points, "VB1")
    # 2 um wide: the diodes' node near Q1 stays an AC ground
    canvas.vwire("Metal4", x, BIAS_CAP_Y + LANDING_Y - 2.2, y, 2.0)
    labels["VB1"] = [nets["VB1"]]
    # VB3: bias Metal3 line (y 44.5) up to Q3's base band, then on Metal3 under
    # the floor devices to xdiode3
    # 2 um wide, so that xcap3a decouples Q3's base too
    canvas.vwire("Metal4", VB3_X, BIAS_CAP_Y + LANDING_Y - 3.2, RF_Y + B_MID + 0.2, 2.0)
    canvas.via("Metal3", "Metal4", VB3_X, BIAS_CAP_Y + LANDING_Y - 3.0)
    canvas.via("Metal3", "Metal4", VB3_X, RF_Y + B_MID)
    x, y = at(buffer_points, "VB3")
    canvas.rect("Metal3", 371.0, VB3_LINE[0], x + 0.2, VB3_LINE[1])
    canvas.vwire("Metal3", x, VB3_LINE[0], y, WIRE)
    # VB2: xcap2's landing up to the strip, then on Metal3 to rb2
    x = VB2_RISER
    canvas.vwire("Metal4", x, BIAS_CAP_Y + LANDING_Y, RF_Y + VB2_Y + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", x, RF_Y + VB2_Y)
    x_rb2, _ = stack_points["VB2"]
    canvas.hwire("Metal3", x_rb2 - 0.2, x + 0.2, RF_Y + VB2_Y, WIRE)
    # RAIL riser for xfloortop, from the bias strip's Metal3 line
    canvas.vwire("Metal4", FLOOR_RISER_X, BIAS_CAP_Y + LANDING_Y - 4.2, 124.5, WIRE)
    canvas.via("Metal3", "Metal4", FLOOR_RISER_X, BIAS_CAP_Y + LANDING_Y - 4.0)

    # FLOOR: reference over the bias capacitors up to the floor devices' bases
    x1, y1 = floor_reference(canvas)
    x2, y2 = at(buffer_points, "FLOOR")
    canvas.hwire("Metal3", x1, x2 + 0.2, y1, WIRE)
    canvas.via("Metal3", "Metal4", x2, y1)
    canvas.vwire("Metal4", x2, y1, y2, WIRE)
    canvas.via("Metal3", "Metal4", x2, y2)

    # ---- VSS: left edge joins every row's tie rail ---------------------------
    canvas.rect("Metal1", 1.0, BIAS_CAP_Y + LANDING_Y, 2.6, CHANNEL_RAIL[1])
    canvas.rect("Metal1", 1.0, ROW_SUPPLY_Y + LANDING_Y - 0.95, 9.0, ROW_SUPPLY_Y + LANDING_Y + 0.95)
    canvas.rect("Metal1", 1.0, CHANNEL_RAIL[0], 9.0, CHANNEL_RAIL[1])
    landing = ROW_SUPPLY_Y + LANDING_Y
    canvas.rect("Metal1", 443.44, BIAS_CAP_Y + LANDING_Y, 445.04, landing + 0.95)
    canvas.rect("Metal1", 436.0, landing - 0.95, 445.04, landing + 0.95)
    return labels


# ==============================================================================
# Main
# ==============================================================================

INNER_LABELS = [("xbias/VB3", 373.0, RF_Y - 4.0),          # Q3's base band
                ("xstack/C2", Q2_MIDDLE, RF_Y + C_MID)]    # Q2's collector band


def strap_table():
    """The straps drawn with their currents, widest margin last."""
    lines = ["%-28s %-10s %7s %8s %8s %8s" % ("strap", "layer", "width", "length", "mA",
                                               "limit")]
    for note, layer, width, length, current, limit in STRAPS:
        lines.append("%-28s %-10s %7.2f %8.1f %8.2f %8.1f"
                     % (note, layer, width, length, current, limit))
    return "\n".join(lines)


def build(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    canvas = Canvas(layout, top)
    labels = core(canvas)
    for port in PORTS:
        for layer, x, y in labels[port]:
            canvas.label(layer, port, x, y)
    # Inner nets of the npn rows, labelled where the devices sit: on the rc
    # extraction every npn terminal joins its net's root node, which Magic
    # otherwise puts wherever it likes (for VB3 in the bias strip, 83 ohm of
    # riser from Q3's bases, which then oscillated at 10 GHz).
    for name, x, y in INNER_LABELS:
        canvas.label("Metal3", name, x, y)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("lna_core: %.1f x %.1f um, %.0f um2" % (box.width(), box.height(),
                                                  box.width() * box.height()))
    if globals().get("table"):
        print(strap_table())


build(globals().get("out", "build/gds/lna_core.gds"))
