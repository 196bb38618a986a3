# ==============================================================================
# canvas.py  drawing helpers over the kit's KLayout PCells
# ==============================================================================
# Every length is in um. A Canvas draws into one cell through a transformation,
# so a block is written in its own coordinates and placed, rotated or mirrored.

import pya

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYER = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
    "TopVia1":     (125, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
}
LABEL_DATATYPE = 25
PIN_LAYERS     = {"Metal1": (8, 2), "Metal2": (10, 2)}
GRID           = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Device:
    """A placed PCell with its pin boxes in the canvas's coordinates."""

    def __init__(self, instance, pins, box):
        self.instance = instance
        self.pins = pins            # {"Metal1": [DBox ...], "Metal2": [...]}
        self.box = box

    def metal1(self):
        return self.pins["Metal1"]

    def metal2(self):
        return self.pins["Metal2"]


class Canvas:
    """Draws shapes and PCells into a cell through a transformation."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans if trans is not None else pya.DCplxTrans()
        self.cache = getattr(layout, "_pcell_cache", None)
        if self.cache is None:
            self.cache = {}
            layout._pcell_cache = self.cache

    # ---- frames --------------------------------------------------------------
    def frame(self, x, y, rotation=0, mirror=False):
        """A canvas whose origin is (x, y) here, turned by rotation degrees."""
        local = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
        return Canvas(self.layout, self.cell, self.trans * local)

    def absolute(self, x, y):
        """(x, y) here in the cell's own coordinates."""
        point = self.trans * pya.DPoint(x, y)
        return snap(point.x), snap(point.y)

    def layer(self, name, datatype=None):
        number, kind = LAYER[name]
        if datatype is not None:
            kind = datatype
        return self.layout.layer(number, kind)

    # ---- shapes --------------------------------------------------------------
    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        box = box.transformed(self.trans)
        box = pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.cell.shapes(self.layer(layer)).insert(box)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, text, x, y):
        point = self.trans * pya.DPoint(x, y)
        shape = pya.DText(text, pya.DTrans(pya.DVector(snap(point.x), snap(point.y))))
        self.cell.shapes(self.layer(layer, LABEL_DATATYPE)).insert(shape)

    # ---- PCells --------------------------------------------------------------
    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def place(self, name, params, x, y, rotation=0, mirror=False):
        """Places a PCell with its origin at (x, y) here."""
        cell = self.pcell(name, params)
        x, y = snap(x), snap(y)
        local = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
        full = self.trans * local
        instance = self.cell.insert(pya.DCellInstArray(cell.cell_index(), full))
        pins = {}
        for metal, (number, kind) in PIN_LAYERS.items():
            index = self.layout.find_layer(number, kind)
            boxes = []
            if index is not None:
                region = pya.Region(cell.begin_shapes_rec(index))
                for polygon in region.each():
                    boxes.append(polygon.bbox().to_dtype(self.layout.dbu).transformed(local))
            pins[metal] = sorted(boxes, key=lambda b: (b.center().y, b.center().x))
        return Device(instance, pins, cell.dbbox().transformed(local))

    def via(self, bottom, top, x, y, columns=1, rows=1, top_columns=1, top_rows=1,
            top2_columns=1, top2_rows=1, current=None):
        """A via_stack PCell centred at (x, y). With current (mA) every cut
        level is checked against the kit's limit per cut."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": top_columns, "vt1_rows": top_rows,
                  "vt2_columns": top2_columns, "vt2_rows": top2_rows}
        if current is not None:
            check_cuts(bottom, top, columns * rows, top_columns * top_rows,
                       top2_columns * top2_rows, current, self.absolute(x, y))
        cell = self.pcell("via_stack", params)
        x, y = snap(x), snap(y)
        local = pya.DCplxTrans(1.0, 0, False, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), self.trans * local))
        # a small stack's inner pads are under the metals' minimum area
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        pad = (columns * 0.41 - 0.12) * (rows * 0.41 - 0.21)
        if bottom in order and pad < 0.144:
            first = order.index(bottom) + 1
            last = order.index(top) if top in order else len(order)
            for metal in order[first:last]:
                self.rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        return cell.dbbox().transformed(local)

    # ---- current-carrying wires ---------------------------------------------
    def strap(self, layer, x1, y1, x2, y2, current, note="", listed=True):
        """A straight strap carrying current (mA) along its longer side; its
        width is checked against the kit's DC limit and it is listed in
        STRAPS for the layout's table. A strap of a set drawn alike is
        checked but not listed (listed=False); the set's first one is."""
        width = min(abs(x2 - x1), abs(y2 - y1))
        length = max(abs(x2 - x1), abs(y2 - y1))
        limit = DENSITY_MA_PER_UM[layer] * width
        where = self.absolute(min(x1, x2), min(y1, y2))
        if current > limit:
            raise ValueError("%s strap at %s: %.2f mA over its %.2f mA (%.2f um)"
                             % (layer, where, current, limit, width))
        if listed:
            STRAPS.append((note, layer, width, length, current, limit))
        self.rect(layer, x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------
# The kit's tech LEF, DC average: per um of width, or per cut.
DENSITY_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0,
                     "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
CUT_MA = {"via": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
STRAPS = []


def check_cuts(bottom, top, cuts, top_cuts, top2_cuts, current, where):
    """Every cut level of a stack from bottom to top carries current (mA)."""
    first, last = STACK.index(bottom), STACK.index(top)
    for level in range(first, last):
        upper = STACK[level + 1]
        if upper == "TopMetal1":
            count, per_cut, name = top_cuts, CUT_MA["TopVia1"], "TopVia1"
        elif upper == "TopMetal2":
            count, per_cut, name = top2_cuts, CUT_MA["TopVia2"], "TopVia2"
        else:
            count, per_cut, name = cuts, CUT_MA["via"], "Via%d" % (level + 1)
        if current > count * per_cut:
            raise ValueError("%s at %s: %.2f mA through %d cuts of %.1f mA"
                             % (name, where, current, count, per_cut))
