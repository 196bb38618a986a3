# ==============================================================================
# lef.py  LEF abstract of a drawn cell
# ==============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Layers (SG13G2 GDS numbers, kit LEF names)
# ------------------------------------------------------------------------------

# name: (drawing, label)
METALS = {
    "Metal1":    ((8, 0),   (8, 25)),
    "Metal2":    ((10, 0),  (10, 25)),
    "Metal3":    ((30, 0),  (30, 25)),
    "Metal4":    ((50, 0),  (50, 25)),
    "Metal5":    ((67, 0),  (67, 25)),
    "TopMetal1": ((126, 0), (126, 25)),
    "TopMetal2": ((134, 0), (134, 25)),
}

# Supplies by name; every pin is INOUT, as the core's signal pins are
# analog nodes that the level above wires to coils and the ladder.
POWER  = {"VDD"}
GROUND = {"VSS"}


class LefError(Exception):
    """A layout or configuration that cannot give an abstract."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def load(path, cell_name):
    """Return (layout, cell) of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise LefError(f"{path}: cell {cell_name} holds no shapes")
    return layout, cell


def configured_ports(config, cell_name):
    """The cell's ports, in order, from a signoff configuration."""
    config = Path(config)
    try:
        with open(config, "rb") as stream:
            table = tomllib.load(stream)
    except OSError as error:
        raise LefError(f"{config}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"{config}: not TOML ({error})") from None
    for entry in table.get("cell", []):
        if entry.get("name") == cell_name:
            ports = entry.get("ports", "")
            names = ports.split() if isinstance(ports, str) else list(ports)
            if names:
                return names
    raise LefError(f"{config}: no ports for cell {cell_name}")


def metal(layout, cell, layer):
    """Merged drawing shapes of a metal, subcells included."""
    index = layout.find_layer(*METALS[layer][0])
    if index is None:
        return []
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return list(shapes.each())


def labels(layout, cell):
    """{text: [(layer, point), ...]} of the top cell's labels."""
    found = {}
    for layer, (_, label) in METALS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.setdefault(text.string, []).append(
                (layer, db.Point(text.x, text.y)))
    return found


# ------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------

def abstract(path, cell_name, config):
    """Return (layout, cell, pins, obstructions).

    pins: [(port, [(layer, polygon), ...])] in the configuration's order;
    obstructions: {layer: [polygon, ...]}, every merged metal shape that is
    no pin's. A port is drawn as the merged shape under each of its labels;
    labels of names that are no port (inner nets) make no pin.
    """
    layout, cell = load(path, cell_name)
    ports = configured_ports(config, cell_name)
    texts = labels(layout, cell)
    shapes = {layer: metal(layout, cell, layer) for layer in METALS}
    dbu = layout.dbu

    owner = {}                      # (layer, shape index) -> port
    pins = []
    for port in ports:
        if port not in texts:
            raise LefError(f"{path}: port {port} has no label in "
                           f"{cell_name}")
        pieces = {}                 # (layer, shape index) -> polygon
        for layer, point in texts[port]:
            under = [number for number, polygon in enumerate(shapes[layer])
                     if polygon.inside(point)]
            if not under:
                raise LefError(f"{path}: label {port} at ({point.x * dbu:.3f}, "
                               f"{point.y * dbu:.3f}) lies on no {layer}")
            for number in under:
                other = owner.setdefault((layer, number), port)
                if other != port:
                    raise LefError(f"{path}: labels {other} and {port} on one "
                                   f"{layer} shape")
                pieces[layer, number] = shapes[layer][number]
        pins.append((port, [(layer, polygon)
                            for (layer, _), polygon in pieces.items()]))

    obstructions = {}
    for layer, polygons in shapes.items():
        rest = [polygon for number, polygon in enumerate(polygons)
                if (layer, number) not in owner]
        if rest:
            obstructions[layer] = sorted(rest, key=lambda polygon: (
                polygon.bbox().bottom, polygon.bbox().left))
    return layout, cell, pins, obstructions


# ------------------------------------------------------------------------------
# LEF text
# ------------------------------------------------------------------------------

def decimals(dbu):
    places = 0
    while round(dbu * 10 ** places, 9) % 1 and places < 9:
        places += 1
    return places


def geometry(polygon, offset, dbu, places, indent):
    """RECT or POLYGON lines; a shape with holes goes as trapezoids."""
    def number(value):
        return f"{value * dbu:.{places}f}"

    pieces = ([polygon] if polygon.holes() == 0
              else polygon.decompose_trapezoids())
    lines = []
    for piece in pieces:
        piece = piece.moved(-offset.x, -offset.y)
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}RECT {number(box.left)} {number(box.bottom)} "
                         f"{number(box.right)} {number(box.top)} ;")
        else:
            points = " ".join(f"{number(point.x)} {number(point.y)}"
                              for point in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(layout, cell, pins, obstructions):
    dbu = layout.dbu
    places = decimals(dbu)
    box = cell.bbox()
    offset = box.p1                 # lower-left becomes the origin

    def number(value):
        return f"{value * dbu:.{places}f}"

    lines = [f"# {cell.name}.lef  abstract of {cell.name}, written by "
             f"pufstacklna/lef.py",
             "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} {number(-offset.x)} {number(-offset.y)} ;",
             f"  ORIGIN {number(0)} {number(0)} ;",
             f"  SIZE {number(box.width())} BY {number(box.height())} ;"]

    for port, pieces in pins:
        use = ("POWER" if port in POWER else "GROUND" if port in GROUND
               else "SIGNAL")
        lines += [f"  PIN {port}",
                  "    DIRECTION INOUT ;",
                  f"    USE {use} ;"]
        for layer, polygon in pieces:
            lines += ["    PORT",
                      f"      LAYER {layer} ;"]
            lines += geometry(polygon, offset, dbu, places, "        ")
            lines.append("    END")
        lines.append(f"  END {port}")

    if obstructions:
        lines.append("  OBS")
        for layer, polygons in obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            for polygon in polygons:
                lines += geometry(polygon, offset, dbu, places, "      ")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path, cell_name, config, out):
    """Write the abstract to `out`; return its summary line. A failure
    leaves no abstract, not even an older one."""
    out = Path(out)
    out.unlink(missing_ok=True)
    layout, cell, pins, obstructions = abstract(path, cell_name, config)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_text(layout, cell, pins, obstructions))
    box = cell.dbbox()
    shapes = sum(len(polygons) for polygons in obstructions.values())
    return (f"{out}: {cell.name} {box.width():.3f} by {box.height():.3f} um, "
            f"{len(pins)} pins, {shapes} obstructions")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.lef",
        description="Write the LEF abstract of a cell of a GDS file: its "
                    "size, each configured port on the metal under its "
                    "labels, every other metal as obstruction. Exits 2 when "
                    "the layout or the configuration cannot give one.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--config",
                        help="signoff configuration that lists the cell's "
                             "ports (default: signoff/CELL.toml)")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    config = arguments.config or ROOT / "signoff" / f"{arguments.cell}.toml"
    try:
        print(write(arguments.gds, arguments.cell, config, arguments.out))
    except LefError as failure:
        print(f"lef: {failure}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
