# ==============================================================================
# lna_core.py  drawn core from the kit's KLayout PCells
# ==============================================================================
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r
# layout/lna_core.py -rd out=build/gds/lna_core.gds (make layout). With
# -rd cell=bias it draws the bias block alone, labelled with bias's ports.
# One function per block; every device's size is written where it is placed,
# as in circuit/*.sp. Lengths in um.

import os
import sys

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import Canvas, snap  # noqa: E402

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
# Bias: VB2 divider and VB3 reference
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


def vb3_reference(canvas):
    """xdiode3 npn13G2 Nx=1 over xemitter3 rppd 2u x 11.34u to VSS."""
    canvas.place("npn13G2", {"Nx": 1}, 0, 0)
    # collector and base joined round the left side
    canvas.rect("Metal1", -0.975, -1.26, -4.4, -1.02)
    canvas.rect("Metal1", -4.4, -1.26, -3.8, 1.25)
    canvas.rect("Metal1", -4.4, 1.01, -0.925, 1.25)
    # emitter on Metal2 to the resistor's upper head
    canvas.rect("Metal2", -0.925, -0.785, 7.3, 0.77)
    resistor_y = -12.0
    canvas.place("rppd", {"w": "2u", "l": "11.34u", "b": 0}, 6.0, resistor_y)
    head = resistor_y + 11.34 + 0.28
    canvas.via("Metal1", "Metal2", 7.0, head, columns=3)
    tie = canvas.frame(-1.0, resistor_y - 2.0)
    tie_rail(tie, 0.0, 10.0, "ptap1")
    canvas.rect("Metal1", 6.02, resistor_y - 2.0 + RAIL_TOP - 0.05, 7.98, resistor_y - 0.13)
    return {"VB3": (-4.1, 0.0)}


# ==============================================================================
# MIM capacitors
# ==============================================================================
# A row of cmim on one line. Each top plate (TopMetal1) has a tab down into the
# channel under the row, where a stack to Metal4 lands; bottom plates (Metal5)
# of VSS caps are joined and dropped to a Metal1 VSS rail in the channel.
CAP_GAP     = 4.0
TAB_LENGTH  = 6.0
LANDING_Y   = -4.5


def cap_row(canvas, caps):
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
# DAC, PMOS mirror, VB2 divider and VB3 reference in one strip, with the bias
# capacitors in a row over it. Returns the block's nets for the core.
BIAS_CAP_Y = 52.0


def bias(canvas):
    nets = {}
    dac_x, dac_y = 9.0, 12.0
    dac_straps = dac(canvas.frame(dac_x, dac_y))
    pmos_x, pmos_y = dac_x + DAC_WIDTH + DAC_REACH + 8.0, 4.0
    pmos_straps = pmos_mirror(canvas.frame(pmos_x, pmos_y))
    divider_x = pmos_x + PMOS_WIDTH + 6.0
    divider_points = divider(canvas.frame(divider_x, 4.0))
    reference_x, reference_y = divider_x + 45.0, 20.0
    reference_points = vb3_reference(canvas.frame(reference_x, reference_y))

    caps, caps_width = cap_row(canvas.frame(dac_x, BIAS_CAP_Y), [
        (75, "VB1", "VSS"),             # xcap1a, largest MIM (MIM.g), 8.4 pF
        (75, "VB1", "VSS"),             # xcap1b
        (75, "VB1", "VSS"),             # xcap1c
        (58, "VB3", "VSS"),             # xcap3a, 5 pF
        (58, "VB3", "VSS"),             # xcap3b
        (58, "VB2", "VSS")])            # xcap2
    landing = BIAS_CAP_Y + LANDING_Y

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
    nets["VB1"] = ("Metal4", dac_x + caps["VB1"][0][0], y_vb1)

    # VB3: mirror to caps and reference on Metal3 at y 44.5
    y_vb3 = landing - 3.0
    x_vb3 = pmos_x + pmos_straps["VB3"]
    x_reference = reference_x + reference_points["VB3"][0]
    canvas.vwire("Metal4", x_vb3, pmos_y + 2 * PMOS_ROW, y_vb3 + 0.2, WIRE)
    canvas.hwire("Metal3", x_vb3 - 0.2, x_reference + 0.2, y_vb3, WIRE)
    canvas.via("Metal3", "Metal4", x_vb3, y_vb3)
    for x, _ in caps["VB3"]:
        canvas.vwire("Metal4", dac_x + x, y_vb3 - 0.2, landing, WIRE)
        canvas.via("Metal3", "Metal4", dac_x + x, y_vb3)
    canvas.via("Metal3", "Metal4", x_reference, y_vb3)
    canvas.vwire("Metal4", x_reference, reference_y, y_vb3, WIRE)
    canvas.via("Metal1", "Metal4", x_reference, reference_y)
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
    nets["VDD"] = ("Metal1", pmos_x + 10.0, pmos_y + (RAIL_BOTTOM + RAIL_TOP) / 2)

    # VB2: divider to its cap
    x_cap2 = dac_x + caps["VB2"][0][0]
    x_vb2 = divider_x + divider_points["VB2"][0]
    y_vb2 = 4.0 + divider_points["VB2"][1]
    canvas.vwire("Metal4", x_cap2, y_vb2 - 0.2, landing, WIRE)
    canvas.hwire("Metal4", x_vb2 - 0.2, x_cap2, y_vb2, WIRE)
    canvas.via("Metal1", "Metal4", x_vb2, y_vb2)
    nets["VB2"] = ("Metal4", x_cap2, landing - 8.0)

    # VSS: DAC rail, divider and reference rails, cap channel rail
    rail_y = dac_y + 3.6 + (RAIL_BOTTOM + RAIL_TOP) / 2
    canvas.rect("Metal1", 1.0, rail_y - 0.8, 2.6, landing + 0.95)
    canvas.rect("Metal1", 1.0, landing - 0.95, dac_x + 1.0, landing + 0.95)
    canvas.rect("Metal1", 1.0, rail_y - 0.95, dac_x + 1.0, rail_y + 0.95)
    canvas.rect("Metal1", divider_x + 36.0, 4.0 + RAIL_BOTTOM, reference_x,
                reference_y - 14.0 + RAIL_TOP)
    right = reference_x + 11.0
    canvas.rect("Metal1", right, 4.0 + RAIL_BOTTOM, right + 1.6, landing + 0.95)
    canvas.rect("Metal1", reference_x + 8.0, reference_y - 14.0 + RAIL_BOTTOM, right + 1.6,
                reference_y - 14.0 + RAIL_TOP)
    canvas.rect("Metal1", dac_x + caps_width, landing - 0.95, right + 1.6, landing + 0.95)
    nets["VSS"] = ("Metal1", 1.8, rail_y)
    return nets


# ==============================================================================
# RF strip: npn13G2 rows
# ==============================================================================
# In the strip's frame the devices' centre line is y = 0. Collector and base
# bars reach Metal3 bands through short Metal1 exits, so that no other metal
# runs beside the emitter's Metal2 bar; emitters are joined on a Metal4 band
# over that bar. Vias on the bars themselves doubled the base-emitter wire
# capacitance. Collector feeds cross the rows on Metal5.
RF_Y    = 268.0             # centre line in the core
BAND_C  = (2.5, 3.7)
BAND_B  = (-3.7, -2.1)
BAND_E  = (-0.55, 0.55)     # on Metal4
C_MID   = 3.1
B_MID   = -2.9
VB2_Y   = -7.5              # VB2 under the rows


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


def reference_diodes(canvas, left, right):
    """xdiode1a and xdiode1b of bias.sp (npn13G2 Nx=1) in the middle of Q1's
    row: collector and base joined on the outer side, emitters to a tie
    between them. Returns the VB1 point on Metal4."""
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
    canvas.rect("Metal1", middle - 0.93, -8.6, middle + 0.93, 0.97)
    canvas.hwire("Metal4", left - 4.3, right + 4.3, -4.6, WIRE)
    return middle, -4.6


# ==============================================================================
# Stack
# ==============================================================================

def stack(canvas):
    """Q1 and Q2 rows, rb2. canvas: the RF strip's frame."""
    points = {}
    # Q1: xq1a..c, xq1d..f npn13G2 Nx=9, the VB1 diodes in the middle
    q1 = [15.5, 38.0, 60.5, 100.0, 122.5, 145.0]
    for x in q1:
        npn(canvas, x, 9)
    points["VB1"] = reference_diodes(canvas, 82.5, 92.5)
    q1_right = q1[-1] + 15.775
    bands(canvas, q1[0] - 0.975, q1_right, "C")
    bands(canvas, 0.0, q1_right, "BE")
    points["C1"] = (q1_right, C_MID)

    # Q2: xq2a..f npn13G2 Nx=9
    q2 = [172.0 + 22.5 * index for index in range(6)]
    for x in q2:
        npn(canvas, x, 9)
    q2_right = q2[-1] + 15.775
    bands(canvas, q2[0] - 0.975, q2_right, "CE")
    points["C2"] = (q2_right, C_MID)
    points["E2"] = (q2_right - 1.0, 0.0)

    # rpk rppd 24u x 0.55u over Q2's collector band, PK above
    x, y = 200.0, 5.0
    canvas.place("rppd", {"w": "24u", "l": "0.55u", "b": 0}, x, y)
    canvas.via("Metal1", "Metal3", x + 12.0, y - 0.28, columns=columns(23.9))
    canvas.rect("Metal3", x, BAND_C[1] - 0.1, x + 24.0, y - 0.15)
    points["PK"] = (x + 12.0, y + 0.55 + 0.28)

    # rb2 rppd 1u x 7.5u, VB2 above, B2 below
    x, y = 306.0, -3.75
    canvas.place("rppd", {"w": "1u", "l": "7.5u", "b": 0}, x, y)
    canvas.via("Metal1", "Metal3", x + 0.5, y - 0.28)
    canvas.via("Metal1", "Metal4", x + 0.5, y + 7.78)
    bands(canvas, q2[0] - 0.975, x + 1.1, "B")
    canvas.rect("Metal3", x - 0.1, y - 0.5, x + 1.1, BAND_B[1])
    points["B2"] = (q2[0], B_MID)
    canvas.vwire("Metal4", x + 0.5, VB2_Y - 0.2, y + 7.78, WIRE)
    canvas.via("Metal3", "Metal4", x + 0.5, VB2_Y)
    points["VB2"] = (x + 0.5, VB2_Y)
    return points


# ==============================================================================
# Buffer
# ==============================================================================

def buffer(canvas):
    """Q3 row, the floor devices and re3. canvas: the RF strip's frame."""
    points = {}
    # Q3: xq3a..c npn13G2 Nx=8
    q3 = [320.0, 340.65, 361.3]
    for x in q3:
        npn(canvas, x, 8)
    q3_right = q3[-1] + 13.925
    bands(canvas, q3[0] - 0.975, q3_right, "CB")
    canvas.rect("Metal4", 314.27, BAND_E[0], q3_right, BAND_E[1])
    points["C3"] = (q3_right, C_MID)
    points["VB3"] = (q3[0], B_MID)
    points["E3"] = (314.47, 0.0)

    # xfloora, b npn13G2 Nx=8: collector VC3F, base FLOOR, emitter E3FEED
    floor = [382.0, 402.65]
    for x in floor:
        npn(canvas, x, 8)
    floor_right = floor[-1] + 13.925
    bands(canvas, floor[0] - 0.975, floor_right, "CB")
    points["VC3F"] = (floor_right, C_MID)
    points["FLOOR"] = (394.0, B_MID)

    # re3 rppd 4u x 0.652u, drawn 0.65u: the PCell puts both ends of the body
    # on the 5 nm grid only for a length on it (LVS allows 1%)
    xr, yr = 421.5, -0.93
    canvas.place("rppd", {"w": "4u", "l": "0.65u", "b": 0}, xr, yr)
    canvas.via("Metal1", "Metal4", xr + 2.0, 0.0, columns=5)
    canvas.rect("Metal1", xr + 0.02, -8.6, xr + 3.98, yr - 0.13)
    canvas.rect("Metal4", floor[0] - 0.925, BAND_E[0], xr + 4.0, BAND_E[1])
    points["E3FEED"] = (xr + 2.0, 0.0)
    return points


def floor_reference(canvas):
    """xfloortop, xfloordiode and xfloorref of buffer.sp, over the 58 um bias
    capacitors. Returns the FLOOR point on Metal3."""
    # xfloortop rppd 0.5u x 38.7u, turned: VDD on the VDD feed at x 300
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
    """xrfeed rppd 8u x 2.8u (buffer.sp), turned: VC3F left, VDD right."""
    length = 2.8
    canvas.place("rppd", {"w": "8u", "l": "%gu" % length, "b": 0}, x, y, rotation=90)
    # turned by 90 degrees the heads lie at x - length - 0.28 and x + 0.28
    return {"VDD": (x + 0.28, y + 4.0), "VC3F": (x - length - 0.28, y + 4.0)}


# ==============================================================================
# Core
# ==============================================================================
# Bias strip at the bottom, its capacitors over it, then the supply and VC3F
# row, the RF capacitors (turned, tabs up) and the RF strip at the top.
ROW_SUPPLY_Y = 136.0        # lower edge of the supply row
ROW_RF_TOP   = 254.38       # upper edge of the RF capacitor row
PORTS = ["VDD", "VSS", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VB1", "B1", "E1",
         "C1", "X", "CP", "B2", "E2", "PK", "C3", "VC3F", "E3", "E3FEED", "RFOUT"]


def core(canvas):
    labels = {}
    nets = bias(canvas)
    for port in ["VDD", "VSS", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]:
        labels[port] = nets[port]

    # supply row, tabs down
    supply = canvas.frame(9.0, ROW_SUPPLY_Y)
    supply_points, _ = cap_row(supply, [
        (57.68, "VC3F", "VSS"),         # xcvc3a (buffer.sp)
        (57.68, "VC3F", "VSS"),         # xcvc3b
        (57.68, "VC3F", "VSS"),         # xcvc3c
        (57.68, "VC3F", "VSS"),         # xcvc3d
        (57.68, "VDD", "VSS"),          # xcvdda (lna_core.sp)
        (57.68, "VDD", "VSS"),          # xcvddb
        (57.68, "VDD", "VSS")])         # xcvddc
    # RF row, turned so that the tabs face the RF strip
    rf_row = canvas.frame(9.0, ROW_RF_TOP, mirror=True)
    rf_points, _ = cap_row(rf_row, [
        (15.24, "B1", "E1", 20.26),     # xcbe (stack.sp), room for 16.26
        (36.99, "C1", "CP"),            # xccpl
        (57.68, "X", "VSS"),            # xcbypa
        (57.68, "X", "VSS"),            # xcbypb
        (57.68, "C2", "E3"),            # xcc3a (buffer.sp)
        (57.68, "C2", "E3"),            # xcc3b
        (57.88, "C3", "RFOUT"),         # xcout
        (57.68, "VDD", "VSS")])         # xcvddd (lna_core.sp)

    def absolute(frame, points):
        return [frame.absolute(x, y) for x, y in points]

    supply_abs = {net: absolute(supply, pts) for net, pts in supply_points.items()}
    rf_abs = {net: absolute(rf_row, pts) for net, pts in rf_points.items()}

    rf = canvas.frame(0.0, RF_Y)
    stack_points = stack(rf)
    buffer_points = buffer(rf)

    def at(points, net):
        x, y = points[net]
        return x, RF_Y + y

    # ---- supply row channel: VC3F and VDD on Metal3 ---------------------------
    landing = ROW_SUPPLY_Y + LANDING_Y
    y_vc3f, y_vdd = landing - 2.0, landing - 2.8
    right_vc3f, right_vdd = 439.0, 443.0
    canvas.hwire("Metal3", supply_abs["VC3F"][0][0] - 0.2, right_vc3f + 0.2, y_vc3f, WIRE)
    canvas.hwire("Metal3", supply_abs["VDD"][0][0] - 0.2, right_vdd + 0.2, y_vdd, WIRE)
    for net, y in [("VC3F", y_vc3f), ("VDD", y_vdd)]:
        for x, _ in supply_abs[net]:
            canvas.vwire("Metal4", x, y - 0.2, landing, WIRE)
            canvas.via("Metal3", "Metal4", x, y)

    # VDD from the bias strip (Metal3 line at y 43.5) up to the channel
    x = 300.0
    canvas.vwire("Metal4", x, BIAS_CAP_Y + LANDING_Y - 4.2, y_vdd + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", x, BIAS_CAP_Y + LANDING_Y - 4.0)
    canvas.via("Metal3", "Metal4", x, y_vdd)

    # xrfeed in the right-hand column, VDD up to xcvddd
    feed_points = feed(canvas, 442.0, 160.0)
    x_vc3f, y_feed = feed_points["VC3F"]
    x_feed_vdd, _ = feed_points["VDD"]
    canvas.vwire("Metal4", right_vc3f, y_vc3f - 0.2, y_feed + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", right_vc3f, y_vc3f)
    canvas.hwire("Metal1", x_vc3f, right_vc3f, y_feed, 0.6)
    canvas.via("Metal1", "Metal4", right_vc3f, y_feed)
    canvas.via("Metal1", "Metal4", x_feed_vdd, y_feed)
    rf_landing = ROW_RF_TOP - LANDING_Y
    y_rf_vdd = rf_landing - 2.8
    canvas.vwire("Metal4", right_vdd, y_vdd - 0.2, y_rf_vdd + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", right_vdd, y_vdd)
    canvas.hwire("Metal4", x_feed_vdd - 0.2, right_vdd + 0.2, y_feed, WIRE)
    x_cvdd = rf_abs["VDD"][0][0]
    canvas.hwire("Metal3", x_cvdd - 0.2, right_vdd + 0.2, y_rf_vdd, WIRE)
    canvas.via("Metal3", "Metal4", right_vdd, y_rf_vdd)
    canvas.via("Metal3", "Metal4", x_cvdd, y_rf_vdd)
    canvas.vwire("Metal4", x_cvdd, y_rf_vdd, rf_landing, WIRE)
    labels["VC3F"] = ("Metal4", right_vc3f, y_feed - 10.0)
    # on to the floor devices' collectors
    x, y = at(buffer_points, "VC3F")
    canvas.vwire("Metal4", right_vc3f, y_feed, y + 0.2, WIRE)
    canvas.hwire("Metal3", x - 0.5, right_vc3f + 0.2, y, BAND_C[1] - BAND_C[0])
    canvas.via("Metal3", "Metal4", right_vc3f, y)

    # ---- RF row to the strip -------------------------------------------------
    # B1: xcbe's top to the base band; E1: its bottom to the emitter band
    x, y = rf_abs["B1"][0]
    canvas.vwire("Metal4", x, y, RF_Y + B_MID, WIRE)
    canvas.via("Metal3", "Metal4", x, RF_Y + B_MID)
    x, y = rf_abs["E1"][0]
    canvas.vwire("Metal4", x, y, RF_Y, WIRE)
    labels["B1"] = ("Metal3", 1.0, RF_Y + B_MID)
    labels["E1"] = ("Metal4", 1.0, RF_Y)
    # C1: xccpl's top to the collector band; CP at its bottom plate
    x, y = rf_abs["C1"][0]
    canvas.vwire("Metal5", x, y, RF_Y + C_MID, WIRE)
    canvas.via("Metal3", "Metal5", x, RF_Y + C_MID)
    labels["C1"] = ("Metal3", x, RF_Y + C_MID)
    labels["CP"] = ("Metal4",) + rf_abs["CP"][0]
    # X: both xcbyp tops on Metal3 under the landings
    y_x = rf_landing - 2.0
    xs = [x for x, _ in rf_abs["X"]]
    canvas.hwire("Metal3", xs[0] - 0.2, xs[-1] + 0.2, y_x, WIRE)
    for x in xs:
        canvas.vwire("Metal4", x, y_x - 0.2, rf_landing, WIRE)
        canvas.via("Metal3", "Metal4", x, y_x)
    labels["X"] = ("Metal3", (xs[0] + xs[-1]) / 2, y_x)
    # C2: xcc3a, b tops to Q2's collector band
    for x, y in rf_abs["C2"]:
        canvas.vwire("Metal5", x, y, RF_Y + C_MID, WIRE)
        canvas.via("Metal3", "Metal5", x, RF_Y + C_MID)
    # E3: xcc3a, b bottoms joined under xcc3b, then up to Q3's emitter band
    (x1, y1), (x2, y2) = rf_abs["E3"]
    canvas.hwire("Metal4", x1 - 0.2, x2 + 0.2, y1, WIRE)
    x_e3, y_e3 = at(buffer_points, "E3")
    canvas.hwire("Metal4", x_e3 - 0.2, x2 + 0.2, y2, WIRE)
    canvas.vwire("Metal4", x_e3, y2 - 0.2, y_e3, WIRE)
    # C3: xcout's top to Q3's collector band; RFOUT at its bottom plate
    x, y = rf_abs["C3"][0]
    canvas.vwire("Metal5", x, y, RF_Y + C_MID, WIRE)
    canvas.via("Metal3", "Metal5", x, RF_Y + C_MID)
    labels["C3"] = ("Metal3", x, RF_Y + C_MID)
    # RFOUT: xcout's bottom up past Q3 to the strip's upper edge
    x, y = rf_abs["RFOUT"][0]
    canvas.vwire("Metal4", x, y, RF_Y + 5.5, WIRE)
    labels["RFOUT"] = ("Metal4", x, RF_Y + 5.3)

    # ---- bias nets up to the strip -------------------------------------------
    # VB1: diodes down to the bias row's VB1 line (Metal4 at y 45.5)
    x, y = at(stack_points, "VB1")
    canvas.vwire("Metal4", x, BIAS_CAP_Y + LANDING_Y - 2.2, y, WIRE)
    labels["VB1"] = ("Metal4", x, RF_Y - 20.0)
    # VB3: bias Metal3 line (y 44.5) up to Q3's base band
    x = 350.0
    canvas.vwire("Metal4", x, BIAS_CAP_Y + LANDING_Y - 3.2, RF_Y + B_MID + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", x, BIAS_CAP_Y + LANDING_Y - 3.0)
    canvas.via("Metal3", "Metal4", x, RF_Y + B_MID)
    # VB2: xcap2's landing up to the strip, then on Metal3 to rb2
    x = 399.0
    canvas.vwire("Metal4", x, BIAS_CAP_Y + LANDING_Y, RF_Y + VB2_Y + 0.2, WIRE)
    canvas.via("Metal3", "Metal4", x, RF_Y + VB2_Y)
    x_rb2, _ = stack_points["VB2"]
    canvas.hwire("Metal3", x_rb2 - 0.2, x + 0.2, RF_Y + VB2_Y, WIRE)

    # ---- ports of the strip --------------------------------------------------
    labels["B2"] = ("Metal3",) + at(stack_points, "B2")
    labels["E2"] = ("Metal4",) + at(stack_points, "E2")
    labels["PK"] = ("Metal1",) + at(stack_points, "PK")
    labels["E3"] = ("Metal4", 330.0, RF_Y)
    labels["E3FEED"] = ("Metal4",) + at(buffer_points, "E3FEED")

    # FLOOR: reference over the bias capacitors up to the floor devices' bases
    x1, y1 = floor_reference(canvas)
    x2, y2 = at(buffer_points, "FLOOR")
    canvas.hwire("Metal3", x1, x2 + 0.2, y1, WIRE)
    canvas.via("Metal3", "Metal4", x2, y1)
    canvas.vwire("Metal4", x2, y1, y2, WIRE)
    canvas.via("Metal3", "Metal4", x2, y2)

    # ---- VSS: left edge joins every row's tie rail ---------------------------
    top = ROW_RF_TOP + LANDING_Y + 0.95
    canvas.rect("Metal1", 1.0, BIAS_CAP_Y + LANDING_Y, 2.6, RF_Y + 4.0)
    for y in [ROW_SUPPLY_Y + LANDING_Y, ROW_RF_TOP - LANDING_Y]:
        canvas.rect("Metal1", 1.0, y - 0.95, 9.0, y + 0.95)
    # right edge to the supply row's rail
    canvas.rect("Metal1", 443.44, BIAS_CAP_Y + LANDING_Y, 445.04, landing + 0.95)
    canvas.rect("Metal1", 436.0, landing - 0.95, 445.04, landing + 0.95)
    return labels


# ==============================================================================
# Main
# ==============================================================================
BIAS_PORTS = ["VDD", "VSS", "IREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VB1", "VB2", "VB3"]


def build(name, path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    if name == "bias":
        nets = bias(canvas)
        for port in BIAS_PORTS:
            layer, x, y = nets[port]
            canvas.label(layer, port, x, y)
    else:
        labels = core(canvas)
        for port in PORTS:
            layer, x, y = labels[port]
            canvas.label(layer, port, x, y)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("%s: %.1f x %.1f um, %.0f um2" % (name, box.width(), box.height(),
                                            box.width() * box.height()))


build(globals().get("cell", "lna_core"), globals().get("out", "build/gds/lna_core.gds"))
