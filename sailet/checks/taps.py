# ------------------------------------------------------------------
# taps.py                   closed tap ring of a ring-only cell
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

ACTIV    = (1, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
IMPLANTS = {"ptap": (14, 0), "ntap": (7, 0)}


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _texts(layout, cell):
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                yield text.string, kdb.Point(text.x, text.y)
            shapes.next()


def _one_loop(region):
    """True when the region is a single polygon with a single hole."""
    polygons = list(region.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


def ring_faults(gds, tap="ptap", port="sub"):
    """Faults of the one tap ring in the top cell of `gds`; an empty list is a pass."""
    path = Path(gds)
    if not path.is_file():
        return [f"{path}: no such GDS"]
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path.name}: unreadable GDS ({str(error).splitlines()[0]})"]
    if layout.cells() == 0 or len(layout.top_cells()) != 1:
        return [f"{path.name}: needs exactly one top cell"]
    cell = layout.top_cell()
    faults = []

    metal = _region(layout, cell, METAL1)
    diffusion = _region(layout, cell, ACTIV) & _region(layout, cell, IMPLANTS[tap])
    if not _one_loop(metal):
        faults.append(f"{cell.name}: Metal1 of the ring is not one closed loop")
    if not _one_loop(diffusion):
        faults.append(f"{cell.name}: {tap} diffusion of the ring is not one closed loop")
    else:
        contacts = _region(layout, cell, CONT) & diffusion & metal
        for side, bar in _bars(list(diffusion.each())[0]).items():
            if (contacts & kdb.Region(bar)).is_empty():
                faults.append(f"{cell.name}: no contact on the {side} bar of the ring")
    labels = [point for name, point in _texts(layout, cell) if name == port]
    if not labels:
        faults.append(f"{cell.name}: no {port} label")
    elif not any(metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() for point in labels):
        faults.append(f"{cell.name}: the {port} label is not on the ring")
    return faults


def _bars(polygon):
    """The four bars between the hull's box and the hole's box."""
    outer = polygon.bbox()
    hole = kdb.Polygon([point for point in polygon.each_point_hole(0)]).bbox()
    return {
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "top": kdb.Box(outer.left, hole.top, outer.right, outer.top),
        "left": kdb.Box(outer.left, outer.bottom, hole.left, outer.top),
        "right": kdb.Box(hole.right, outer.bottom, outer.right, outer.top),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sailet.checks.taps")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--tap", choices=sorted(IMPLANTS), default="ptap")
    parser.add_argument("--port", default="sub")
    args = parser.parse_args(argv)
    failed = 0
    for gds in args.gds:
        faults = ring_faults(gds, args.tap, args.port)
        for fault in faults:
            print(f"FAIL {fault}")
        if not faults:
            print(f"PASS {Path(gds).stem}: one closed {args.tap} ring with contacts on every bar")
        failed += bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
