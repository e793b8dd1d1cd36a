#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# gds layer/datatype, from the kit's sg13g2.map and drc/rule_decks/layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# rule, layer, line wider than, run above, min space (um)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{level}.{suffix}", f"Metal{level}", width, run, space)
    for level in range(2, 6)
    for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

NOT_MEASURED = (
    "not measured here: every other rule of the kit (its DRC covers them), metal fill and pin datatypes "
    "(only n/0 drawing is read), 45-degree lines (M1.i, Mn.i), the 1 nm DigiSub ring that the kit's deck "
    "also cuts out of PWell"
)


class CheckError(Exception):
    pass


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from None

    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path}: give the top cell, the file has top cells {names}")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path}: no cell named {top_name}")

    top.flatten(-1, True)
    return layout, top


def regions(layout, top):
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        shapes[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name].merge()
    return shapes


def um(layout, value):
    return int(round(value / layout.dbu))


def place(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um"


def reach_polygon(radius):
    # inscribed 64-gon with a vertex on each axis, so the reach is exact along x and y and
    # never long in any direction, at most 0.12 % (24 nm at 20 um) short between vertices
    sides = 64
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(layout, shapes):
    wells = shapes["NWell"] + shapes["PWell:block"]
    nplus = shapes["Activ"] - (shapes["pSD"] + shapes["nSD:block"])
    nplus_outside = nplus - wells
    ties = (shapes["Activ"] & shapes["pSD"]) - wells

    covered = ties.minkowski_sum(reach_polygon(um(layout, TIE_REACH))).merged()
    far = (nplus_outside - covered).merged()

    lines = [
        f"LU.b   N+ outside a well beyond {TIE_REACH:g} um of a substrate tie: {far.count()} violations "
        f"({nplus_outside.count()} N+ areas outside a well, {ties.count()} substrate ties)"
    ]
    for polygon in far.each():
        box = polygon.bbox()
        lines.append(f"  at {place(layout, box)}, {box.width() * layout.dbu:.3f} x "
                     f"{box.height() * layout.dbu:.3f} um of N+ out of reach")
    return far.count(), lines


def check_spacing(layout, shapes, rule, layer, width, run, space):
    metal = shapes[layer]
    label = f"{rule:<6} {layer} space below {space:g} um beside a line wider than {width:g} um, run above {run:g} um"
    if metal.is_empty():
        return 0, [f"{label}: not measured, no {layer} {LAYERS[layer][0]}/{LAYERS[layer][1]} shapes"]

    # opening by half the width keeps only the parts wider than the limit
    half = um(layout, width) // 2
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, um(layout, space), False, db.Region.Projection,
                                   None, um(layout, run) + 1, None)

    # each violation shows up once from either side, so merge the markers
    markers = pairs.polygons().merged()
    lines = [f"{label}: {markers.count()} violations ({wide.count()} wide parts)"]
    for marker in markers.each():
        box = marker.bbox()
        inside = [pair for pair in pairs.each() if box.contains(pair.bbox().center())]
        gap = min(pair.distance() for pair in inside) * layout.dbu
        length = max(min(pair.first.length(), pair.second.length()) for pair in inside) * layout.dbu
        lines.append(f"  at {place(layout, box)}, space {gap:.3f} um over {length:.3f} um")
    return markers.count(), lines


def check(path, top_name=None):
    layout, top = load(path, top_name)
    shapes = regions(layout, top)

    if shapes["Activ"].is_empty():
        raise CheckError(f"{path}: no Activ 1/0 in {top.name}, no devices to measure")
    for name in ("pSD", "Metal1"):
        if shapes[name].is_empty():
            layer, datatype = LAYERS[name]
            raise CheckError(f"{path}: devices present but no {name} {layer}/{datatype} in {top.name}")

    report = [f"rules: {path}, top cell {top.name} flattened, database unit {layout.dbu:g} um"]
    total, lines = check_latchup(layout, shapes)
    report += lines
    for rule in SPACING:
        count, lines = check_spacing(layout, shapes, *rule)
        total += count
        report += lines
    report.append(NOT_MEASURED)
    report.append(f"rules: {total} violations" if total else "rules: clean")
    return total, report


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        total, report = check(*argv)
    except CheckError as error:
        print(f"rules: cannot run: {error}")
        return 2
    print("\n".join(report))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
