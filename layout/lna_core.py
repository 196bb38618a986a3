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
from canvas import STRAPS, Canvas, snap  # noqa: E402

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


def divider(canvas):
    """xtop and xbottom1..14, rppd 1u x 8.49u each, as a meander over a tie
    rail. Returns the VDD, VB2 and VSS points."""
    count = 15
    tie_rail(canvas, -1.0, (count - 1) * DIVIDER_PITCH + 2.0, "ptap1")
    base = 2.5
    for index in range(count):
        x = index * DIVIDER_PITCH
        canvas.place("rppd", {"w": "1u", "l": "8.49u", "b": 0}, x, base)
        if index == count - 1:
            break
        # heads joined at the bottom after an even index, at the top after odd
        y = base - 0.28 if index % 2 == 0 else base + 8.77
        canvas.hwire("Metal1", x + 0.02, x + DIVIDER_PITCH + 0.98, y, 0.3)
    last = (count - 1) * DIVIDER_PITCH
    canvas.rect("Metal1", last + 0.02, RAIL_TOP - 0.05, last + 0.98, base - 0.13)   # to VSS
    return {"VDD": (0.5, base + 8.77), "VB2": (1.8, base - 0.28)}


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
BIAS_CAP_Y = 52.0
BIAS_RIGHT = 443.44         # VSS Metal1 riser at the strip's right end
VB3_X      = 350.0          # VB3 riser to Q3's base band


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
        (58, "VB2", "VSS")], drop_y=-3.8)  # xcap2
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

    # VDD: mirror to the divider on Metal3 at y 43.5
    y_vdd = landing - 4.0
    x_vdd = pmos_x + pmos_straps["VDD"]
    x_top = divider_x + divider_points["VDD"][0]
    y_top = 4.0 + divider_points["VDD"][1]
    canvas.vwire("Metal4", x_vdd, pmos_y + 2 * PMOS_ROW - 2.5, y_vdd + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", x_vdd, y_vdd)
    canvas.hwire("Metal3", x_vdd - 0.2, x_top + 0.2, y_vdd, WIRE)
    canvas.via("Metal3", "Metal4", x_top, y_vdd)
    canvas.vwire("Metal4", x_top, y_top, y_vdd, WIRE)
    canvas.via("Metal1", "Metal4", x_top, y_top)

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
    # the mirror's three rails (0.1 and 0.5 mA; one cut a level would do)
    for x in [40.0, 100.0, 160.0, 220.0]:
        canvas.via("Metal1", "TopMetal2", x, rail_y, columns=2, rows=2, current=0.1)
    for row in range(3):
        y = pmos_y + row * PMOS_ROW + (RAIL_BOTTOM + RAIL_TOP) / 2
        for x in [pmos_x + 20.0, pmos_x + 60.0, pmos_x + 100.0]:
            canvas.via("Metal1", "TopMetal2", x, y, columns=2, rows=2, current=0.5 / 3)
    nets["VSS"] = ("TopMetal2", 20.0, 10.0)
    nets["VDD"] = ("TopMetal2", pmos_x + 60.0, 10.0)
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
RF_Y    = 268.0             # centre line in the core
BAND_C  = (2.5, 5.5)        # Metal3, 3 um, 6 mA
BAND_B  = (-3.7, -2.1)      # Metal3, base current only
BAND_E  = (-0.75, 0.75)     # Metal4, 1.5 um, 3 mA
C_MID   = 4.0
B_MID   = -2.9
E_MID   = 0.0
E_PLATE = (-0.75, 0.75)     # Metal5 over the emitter bands, 3 mA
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


def emitter_plate(canvas, xs, nx):
    """Metal5 over a row's emitter band, joined over each device, so that the
    band's 5.5 mA reaches its centre pad on two metals (0.04 ohm/sq)."""
    width = 1.85 * (nx - 1) + 1.4
    canvas.strap("Metal5", xs[0] - 0.7, E_PLATE[0], xs[-1] + width - 0.7, E_PLATE[1], 2.75,
                 "emitter plate, each half")
    for x in xs:
        canvas.via("Metal4", "Metal5", x + width / 2 - 0.7, sum(BAND_E) / 2,
                   columns=columns(width - 1.0), rows=3, current=0.92)


def pad(canvas, bottom, x, y, current, columns=8, rows=8, top_columns=5, top_rows=5,
        top2=3, size=PAD):
    """Port pad on TopMetal2 over a via stack from bottom, centred at (x, y).
    The coil lands here, so every cut level is an array: an emitter pad's
    resistance shows at the base multiplied by beta, as a capacitance."""
    canvas.via(bottom, "TopMetal2", x, y, columns=columns, rows=rows, top_columns=top_columns,
               top_rows=top_rows, top2_columns=top2, top2_rows=top2, current=current)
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
    emitter_plate(canvas, q1, 9)

    # Q2: xq2a..f npn13G2 Nx=9
    q2 = [172.0 + 22.5 * index for index in range(6)]
    for x in q2:
        npn(canvas, x, 9)
    q2_right = q2[-1] + 15.775
    bands(canvas, q2[0] - 0.975, q2_right, "CE")
    emitter_plate(canvas, q2, 9)

    # rpk rppd 24u x 0.55u over Q2's collector band, centred; the stack's
    # 5.5 mA enters at PK, crosses the resistor and leaves both ways along C2
    x, y = Q2_MIDDLE - 12.0, 6.5
    canvas.place("rppd", {"w": "24u", "l": "0.55u", "b": 0}, x, y)
    canvas.via("Metal1", "Metal3", x + 12.0, y - 0.28, columns=columns(23.9), current=5.5)
    canvas.rect("Metal3", x, BAND_C[1] - 0.1, x + 24.0, y - 0.15)
    canvas.rect("Metal1", x + 0.02, y + 0.68, x + 23.98, y + 3.4)
    canvas.via("Metal1", "TopMetal2", x + 12.0, y + 2.2, columns=24, rows=3, top_columns=20,
               top_rows=1, top2_columns=10, current=5.5)
    canvas.rect("TopMetal2", x, y + 0.6, x + 24.0, y + 3.8)
    points["PK"] = ("TopMetal2",) + canvas.absolute(x + 12.0, y + 2.2)

    # rb2 rppd 1u x 7.5u, VB2 above, B2 below
    x, y = 306.0, -3.75
    canvas.place("rppd", {"w": "1u", "l": "7.5u", "b": 0}, x, y)
    canvas.via("Metal1", "Metal3", x + 0.5, y - 0.28)
    canvas.via("Metal1", "Metal4", x + 0.5, y + 7.78)
    bands(canvas, q2[0] - 0.975, x + 1.1, "B")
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
    return points


def floor_reference(canvas):
    """xfloortop, xfloordiode and xfloorref of buffer.sp, over the 58 um bias
    capacitors. Returns the FLOOR point on Metal3."""
    # xfloortop rppd 0.5u x 38.7u, turned: VDD on the VDD riser at x 300
    x, y = 338.98, 124.0
    canvas.place("rppd", {"w": "0.5u", "l": "38.7u", "b": 0}, x, y, rotation=90)
    canvas.via("Metal1", "Metal4", 300.0, y + 0.25)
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
    """xrfeed rppd 8u x 2.8u (buffer.sp), turned: VC3F left, VDD right. Each
    head takes Q3's 4.8 mA along its 8 um (0.6 mA/um of Metal1) into a stack
    of 144 cuts a level."""
    length = 2.8
    canvas.place("rppd", {"w": "8u", "l": "%gu" % length, "b": 0}, x, y, rotation=90)
    # turned by 90 degrees the heads lie at x - length - 0.28 and x + 0.28
    canvas.rect("Metal1", x + 0.13, y + 0.02, x + 4.5, y + 7.98)
    canvas.via("Metal1", "TopMetal2", x + 2.5, y + 4.0, columns=8, rows=18, top_columns=2,
               top_rows=6, top2_rows=3, current=4.8)
    canvas.rect("Metal1", x - length - 8.5, y + 0.02, x - length - 0.13, y + 7.98)
    canvas.via("Metal1", "TopMetal1", x - length - 3.0, y + 4.0, columns=8, rows=18,
               top_columns=2, top_rows=6, current=4.8)
    return {"VDD": (x + 2.5, y + 4.0), "VC3F": (x - length - 3.0, y + 4.0)}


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
PORTS = ["VDD", "VSS", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VB1", "B1", "E1",
         "C1", "X", "CP", "B2", "E2", "PK", "C3", "VC3F", "E3", "E3FEED", "RFOUT"]

# side, top plate, bottom plate, left edge
RF_CAPS = [
    (57.68, "X", "VSS", 9.0),           # xcbypa (stack.sp)
    (15.24, "B1", "E1", 70.68),         # xcbe
    (36.99, "C1", "CP", 89.92),         # xccpl
    (57.68, "X", "VSS", 130.91),        # xcbypb
    (57.68, "C2", "E3", 192.59),        # xcc3a (buffer.sp)
    (57.68, "C2", "E3", 254.27),        # xcc3b
    (57.88, "C3", "RFOUT", 315.95),     # xcout
    (58.0, "VB3", "VSS", 381.83)]       # xcap3b (bias.sp), Q3's base decoupling


def tab(canvas, x, y_top, current, note):
    """TopMetal1 strap 5 um wide from an RF capacitor's top plate up to y_top."""
    canvas.strap("TopMetal1", x - 2.5, ROW_RF_TOP - 0.8, x + 2.5, y_top, current, note)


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
            canvas.rect("Metal5", finger - 2.2, ROW_RF_TOP, finger + 2.2, 259.4)
            if top != "VB3":
                canvas.via("Metal1", "Metal5", finger, sum(CHANNEL_RAIL) / 2, columns=3, rows=3)
                canvas.rect("TopMetal2", finger - 4.0, 248.0, finger + 4.0, 261.6)
            canvas.via("Metal5", "TopMetal2", finger, 258.3, top_columns=4, top_rows=2,
                       top2_columns=2, top2_rows=2)
    tie_rail(canvas.frame(0, sum(CHANNEL_RAIL) / 2 - (RAIL_BOTTOM + RAIL_TOP) / 2), 2.0, 418.0,
             "ptap1")

    # ---- X: both bypass tops on Metal2 and Metal3 straps in the channel,
    # the pad midway so that each half of Cbyp sees 0.7 ohm -----------------
    x_middle = sum(X_STRAP) / 2
    canvas.rect("Metal2", 35.0, X_STRAP[0], 162.5, X_STRAP[1] + 1.3)
    canvas.rect("Metal3", 35.0, X_STRAP[0], 162.5, X_STRAP[1])
    for x in [37.84, 159.75]:
        canvas.strap("TopMetal1", x - 2.5, ROW_RF_TOP - 0.8, x + 2.5, X_STRAP[1], 0.0, "X tab")
        canvas.via("Metal2", "TopMetal1", x, x_middle, columns=8, rows=8, top_columns=5,
                   top_rows=5)
    canvas.via("Metal2", "TopMetal1", 96.5, x_middle, columns=8, rows=8, top_columns=5,
               top_rows=5)
    # smaller pad here, between E1's pad and xccpl's plate
    canvas.via("TopMetal1", "TopMetal2", 96.5, x_middle, top2_columns=2, top2_rows=2)
    canvas.rect("TopMetal2", 94.0, x_middle - 2.5, 99.0, x_middle + 2.5)
    ports["X"] = ("TopMetal2", 96.5, x_middle)

    # ---- Q1: B1 and E1 from xcbe, C1 from xccpl, CP at xccpl's bottom ---------
    # B1: the base band widened under its stack, clear of the X strap
    b_band = RF_Y + B_MID
    canvas.rect("Metal3", 70.0, X_STRAP[1] + 0.7, 77.3, RF_Y + BAND_B[1])
    tab(canvas, 74.0, RF_Y + BAND_B[1], 0.0, "B1 tab")
    canvas.via("Metal3", "TopMetal1", 74.0, 264.0, columns=8, rows=8, top_columns=5,
               top_rows=3)
    ports["B1"] = pad(canvas, "TopMetal1", 74.0, x_middle, 0.0)
    # E1: Q1's 5.5 mA from the plate's centre down to xcbe and up to the pad
    canvas.strap("Metal5", 80.0, ROW_RF_TOP, 86.3, RF_Y + E_PLATE[0] + 0.1, 5.5,
                 "E1 from xcbe")
    ports["E1"] = pad(canvas, "Metal5", Q1_MIDDLE, RF_Y + E_MID, 5.5, top_rows=1)
    c_band = RF_Y + C_MID
    tab(canvas, 104.0, C_PAD_Y + 3.0, 5.5, "C1 tab")
    band_stack(canvas, 104.0, c_band, 5.5)
    ports["C1"] = pad(canvas, "TopMetal1", 104.0, C_PAD_Y, 5.5)
    canvas.rect("Metal5", 118.0, ROW_RF_TOP, 124.0, X_STRAP[1] + 1.0)
    ports["CP"] = pad(canvas, "Metal5", 121.0, x_middle, 0.0)

    # diodes' return: the channel rail meets the VSS grid beside E1's pad,
    # its TopVia2 above the plate's 1.64 um TopMetal1 spacing
    canvas.via("Metal1", "TopMetal1", 112.0, 256.7, columns=3, rows=2, current=0.22)
    canvas.rect("TopMetal1", 111.15, 256.7, 112.85, 258.5)
    canvas.via("TopMetal1", "TopMetal2", 112.0, 258.5, current=0.22)
    canvas.rect("TopMetal2", 109.0, 248.0, 115.0, 259.5)
    ports["VSS"] = ("TopMetal2", 112.0, 258.5)

    # ---- Q2: C2 to xcc3a and xcc3b, E2 and B2 pads ---------------------------
    for x in [221.43, 283.11]:
        tab(canvas, x, c_band + 1.2, 0.0, "C2 tab")
        band_stack(canvas, x, c_band, 2.75)
    ports["E2"] = pad(canvas, "Metal5", Q2_MIDDLE, RF_Y + E_MID, 5.5, top_rows=1)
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
    ports["C3"] = pad(canvas, "TopMetal1", 368.0, C_PAD_Y, 4.8)
    # RFOUT low in the channel and small, clear of VB3's line
    canvas.rect("Metal5", 373.8, 230.0, 378.8, 260.2)
    ports["RFOUT"] = pad(canvas, "Metal5", 376.3, 258.0, 0.0, top_columns=2, top_rows=2,
                         top2=2, size=5.0)
    # VB3: xcap3b's top to a 2 um Metal3 line that reaches Q3's base band
    tab(canvas, 386.0, VB3_LINE[1], 0.0, "VB3 tab")
    canvas.via("Metal3", "TopMetal1", 386.0, sum(VB3_LINE) / 2, columns=8, rows=4,
               top_columns=5, top_rows=2)
    canvas.rect("Metal3", 319.0, VB3_LINE[0], 375.2, RF_Y + BAND_B[1])
    # VC3F: from xrfeed up the right column on TopMetal1 to the floor devices'
    # collector band (4.8 mA, 5 um)
    c_top = RF_Y + 5.5
    canvas.strap("TopMetal1", 449.0, 180.0, 454.0, c_top + 4.5, 4.8, "VC3F up the right column")
    canvas.strap("TopMetal1", 405.0, c_top, 454.0, c_top + 4.5, 4.8, "VC3F to the floor devices")
    band_stack(canvas, 410.67, c_band, 3.0)
    ports["VC3F"] = pad(canvas, "TopMetal1", 410.67, C_PAD_Y, 4.8)
    return ports


def supply_grid(canvas, pmos_left):
    """VDD and VSS on TopMetal2: two combs that never cross. VSS comes down
    the left edge to the DAC and across the RF row to re3's star; VDD comes
    down the right edge to the PMOS mirror and across the supply row."""
    # TopMetal2 wider than 30 um needs slits (Slt.c), so the wide straps are
    # pairs of 17 to 25 um with 5 um between them (TM2 wide spacing).
    # VSS: left spine, DAC, RF row and re3's corner (5 mA, 8 um and more)
    canvas.strap("TopMetal2", 0.0, 2.0, 8.0, 250.0, 5.0, "VSS spine")
    for y1, y2 in [(2.0, 19.0), (24.0, 42.0)]:
        canvas.strap("TopMetal2", 0.0, y1, pmos_left - 6.0, y2, 0.2, "VSS over the DAC")
    for y1, y2 in [(198.0, 221.5), (226.5, 250.0)]:
        canvas.strap("TopMetal2", 0.0, y1, 440.0, y2, 5.0, "VSS over the RF row")
    canvas.strap("TopMetal2", 418.0, 198.0, 446.0, 258.0, 5.0, "VSS to re3's star")
    # VDD: right spine, mirror and divider, supply row (5.3 mA, 20 um and more)
    canvas.strap("TopMetal2", 470.0, 2.0, 490.0, 192.0, 0.5, "VDD spine")
    for y1, y2 in [(2.0, 19.0), (24.0, 42.0)]:
        canvas.strap("TopMetal2", pmos_left, y1, 490.0, y2, 0.5, "VDD over the mirror")
    for y1, y2 in [(138.5, 161.5), (166.5, 192.0)]:
        canvas.strap("TopMetal2", 14.0, y1, 490.0, y2, 4.8, "VDD over the supply row")
    # left edge's Metal1 to the VSS spine
    for y in [60.0, 140.0, 200.0, 250.0]:
        canvas.via("Metal1", "TopMetal2", 1.8, y, columns=2, rows=2)


def core(canvas):
    labels = {}
    nets = bias(canvas)
    for port in ["IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]:
        labels[port] = [nets[port]]

    # supply row, tabs down: VDD decoupling, then VC3F's next to xrfeed
    supply = canvas.frame(9.0, ROW_SUPPLY_Y)
    supply_points, _ = cap_row(supply, [
        (57.68, "VDD", "VSS"),          # xcvdda (lna_core.sp)
        (57.68, "VDD", "VSS"),          # xcvddb
        (57.68, "VDD", "VSS"),          # xcvddc
        (57.68, "VDD", "VSS"),          # xcvddd
        (57.68, "VC3F", "VSS"),         # xcvc3a (buffer.sp)
        (57.68, "VC3F", "VSS"),         # xcvc3b
        (57.68, "VC3F", "VSS")], drop_y=-5.0)  # xcvc3c
    # VSS strap in the supply row's channel, under 5 um to keep 2 um from VDD
    canvas.strap("TopMetal2", 0.0, 128.5, 445.0, 133.5, 0.0, "VSS in the supply channel")
    middle_y = 150.0
    for index in range(4):
        x = snap(9.0 + index * 61.68 + 57.68 / 2)
        canvas.via("TopMetal1", "TopMetal2", x, middle_y, top2_columns=3, top2_rows=3)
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

    # ---- TopMetal2 grid and its labels, where each current enters ---------------
    pmos_left = nets["VDD"][1] - 66.5
    supply_grid(canvas, pmos_left)
    labels["VDD"] = [("TopMetal2",) + feed_points["VDD"], nets["VDD"]]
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
    x = 399.0
    canvas.vwire("Metal4", x, BIAS_CAP_Y + LANDING_Y, RF_Y + VB2_Y + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", x, RF_Y + VB2_Y)
    x_rb2, _ = stack_points["VB2"]
    canvas.hwire("Metal3", x_rb2 - 0.2, x + 0.2, RF_Y + VB2_Y, WIRE)
    # VDD riser for xfloortop, from the bias strip's Metal3 line
    canvas.vwire("Metal4", 300.0, BIAS_CAP_Y + LANDING_Y - 4.2, 124.5, WIRE)
    canvas.via("Metal3", "Metal4", 300.0, BIAS_CAP_Y + LANDING_Y - 4.0)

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
