# ------------------------------------------------------------------
# extblock.py               add EXTBlock over Magic's rppd resistors
# ------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and without it the kit's
# extraction finds no resistor. The block is drawn as the kit's PCell
# draws it: the box around the resistor's pSD and SalBlock.
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from sailet import gds
from sailet.gds import layer_region

POLYRES  = (128, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def _region(layout, layer):
    return layer_region(layout, layout.top_cell(), layer)


def _read(path):
    layout = gds.read(path)
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{Path(path).name}: needs exactly one top cell")
    return layout


def uncovered(path):
    """Centres (um) of the rppd bodies in `path` that no EXTBlock covers."""
    layout = _read(path)
    blocks = _region(layout, EXTBLOCK)
    missing = []
    for body in _region(layout, POLYRES).each():
        if not (kdb.Region(body) - blocks).is_empty():
            centre = body.bbox().center()
            missing.append((round(centre.x * layout.dbu, 3), round(centre.y * layout.dbu, 3)))
    return missing


def add_extblock(path):
    """Draw EXTBlock in the top cell over every rppd body of `path`; returns the count of bodies."""
    layout = _read(path)
    bodies = list(_region(layout, POLYRES).each())
    if not bodies:
        raise ValueError(f"{Path(path).name}: holds no rppd body")
    psd, salblock = _region(layout, PSD), _region(layout, SALBLOCK)
    target = layout.top_cell().shapes(layout.layer(*EXTBLOCK))
    target.clear()
    for body in bodies:
        around = psd.interacting(kdb.Region(body)) + salblock.interacting(kdb.Region(body))
        if around.is_empty():
            raise ValueError(f"{Path(path).name}: rppd body at {body.bbox().center()} has no pSD or SalBlock")
        target.insert(around.bbox())
    layout.write(str(path))
    return len(bodies)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sailet.fixups.extblock")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    for gds in args.gds:
        try:
            count = add_extblock(gds)
            left = uncovered(gds)
        except ValueError as error:
            print(f"FAIL {error}")
            return 1
        if left:
            print(f"FAIL {Path(gds).name}: rppd bodies still without EXTBlock at {left}")
            return 1
        print(f"{Path(gds).name}: EXTBlock over {count} rppd bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
