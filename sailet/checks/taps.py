# ------------------------------------------------------------------
# taps.py                   closed tap ring of a ring-only cell
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from sailet import gds as gds_file
from sailet.gds import layer_region

ACTIV    = (1, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
NBULAY   = (32, 0)
IMPLANTS = {"ptap": (14, 0), "ntap": (7, 0)}


def load(gds):
    """The layout read from `gds` and no fault, or None and the fault that stops the check."""
    try:
        return gds_file.read(gds), None
    except ValueError as error:
        return None, str(error)


def tap_diffusion(layout, cell, tap):
    """Tap diffusion of one kind, merged."""
    activ = layer_region(layout, cell, ACTIV)
    psd = layer_region(layout, cell, IMPLANTS["ptap"])
    if tap == "ptap":
        return activ & psd
    # Magic writes an ntap as Activ outside pSD with no nSD, so either one marks n+.
    return ((activ & layer_region(layout, cell, IMPLANTS["ntap"])) + (activ - psd)).merged()


def _texts(layout, cell):
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                yield text.string, kdb.Point(text.x, text.y)
            shapes.next()


def loops(region):
    """Polygons of the region that hold at least one hole."""
    return [polygon for polygon in region.each() if polygon.holes()]


def _one_loop(region):
    """True when the region is a single polygon with a single hole."""
    return region.count() == 1 and [polygon.holes() for polygon in loops(region)] == [1]


def ring_faults(gds, tap="ptap", port="sub", buried=False):
    """Faults of the one tap ring in the top cell of `gds`, over an nBuLay loop where `buried`; none is a pass."""
    layout, fault = load(gds)
    if fault:
        return [fault]
    if layout.cells() == 0 or len(layout.top_cells()) != 1:
        return [f"{Path(gds).name}: needs exactly one top cell"]
    cell = layout.top_cell()
    faults = []

    metal = layer_region(layout, cell, METAL1)
    diffusion = tap_diffusion(layout, cell, tap)
    if buried and not _one_loop(layer_region(layout, cell, NBULAY)):
        faults.append(f"{cell.name}: nBuLay of the ring is not one closed loop")
    if not _one_loop(metal):
        faults.append(f"{cell.name}: Metal1 of the ring is not one closed loop")
    if not _one_loop(diffusion):
        faults.append(f"{cell.name}: {tap} diffusion of the ring is not one closed loop")
    else:
        contacts = layer_region(layout, cell, CONT) & diffusion & metal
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
    parser.add_argument("--buried", action="store_true", help="the ring lies over a closed nBuLay loop")
    args = parser.parse_args(argv)
    failed = 0
    for gds in args.gds:
        faults = ring_faults(gds, args.tap, args.port, args.buried)
        for fault in faults:
            print(f"FAIL {fault}")
        if not faults:
            print(f"PASS {Path(gds).stem}: one closed {args.tap} ring with contacts on every bar")
        failed += bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
