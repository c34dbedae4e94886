# ------------------------------------------------------------------
# rings.py                  guard rings around HBT pairs and MIM arrays
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from sailet.checks.taps import ACTIV, CONT, IMPLANTS, METAL1, NBULAY, load, loops, tap_diffusion
from sailet.gds import layer_region

TRANS      = (26, 0)
MIM        = (36, 0)

DEVICES    = {"npn_pair": TRANS, "cmim_array": MIM}
RINGS      = {"npn_pair": ("substrate", "buried"), "cmim_array": ("substrate",)}
OWN_BURIED = 1.0    # nBuLay this close to TRANS (um) is taken as the device's own


def ring_faults(gds):
    """Names of the judged cells of `gds` and their faults; no fault is a pass."""
    layout, fault = load(gds)
    if fault:
        return [], [fault]
    cells = sorted((cell for cell in layout.each_cell() if cell.name.startswith(tuple(DEVICES))),
                   key=lambda cell: cell.name)
    if not cells:
        return [], [f"{Path(gds).name}: no npn_pair or cmim_array cell"]
    faults = []
    for cell in cells:
        faults += cell_faults(layout, cell)
    return [cell.name for cell in cells], faults


def cell_faults(layout, cell):
    family = next(prefix for prefix in DEVICES if cell.name.startswith(prefix))
    devices = layer_region(layout, cell, DEVICES[family])
    faults = [f"{cell.name}: no device"] if devices.is_empty() else []

    for kind in RINGS[family]:
        material, rings = FINDERS[kind](layout, cell, devices)
        if material.is_empty():
            faults.append(f"{cell.name}: {kind} ring missing")
            continue
        if not rings:
            faults.append(f"{cell.name}: {kind} ring open")
            continue

        # the ring that leaves out the fewest devices
        missed = min(([device for device in devices.each() if not encloses(ring, device)] for ring in rings), key=len)
        for device in missed:
            faults.append(f"{cell.name}: {kind} ring does not enclose the device at {centre(device, layout.dbu)}")
    return faults


def _substrate(layout, cell, devices):
    """Ring material and contacted loops of the ptap ring."""
    material = layer_region(layout, cell, ACTIV) & layer_region(layout, cell, IMPLANTS["ptap"]) \
        & layer_region(layout, cell, METAL1)
    return material, _carrying(loops(material), layer_region(layout, cell, CONT))


def _buried(layout, cell, devices):
    """nBuLay away from the devices, and nBuLay loops that carry an ntap contact."""
    buried = layer_region(layout, cell, NBULAY)
    own = devices.sized(round(OWN_BURIED / layout.dbu))

    ntap = tap_diffusion(layout, cell, "ntap") & layer_region(layout, cell, CONT) & layer_region(layout, cell, METAL1)
    return buried - own, _carrying(loops(buried), ntap)


FINDERS = {"substrate": _substrate, "buried": _buried}


def _carrying(polygons, marks):
    return [polygon for polygon in polygons if not (marks & kdb.Region(polygon)).is_empty()]


def encloses(ring, device):
    """True when the device sits in a hole of the ring, touching none of it."""
    hull = kdb.Region(kdb.Polygon(list(ring.each_point_hull())))
    inside = (kdb.Region(device) - hull).is_empty()
    return inside and kdb.Region(device).interacting(kdb.Region(ring)).is_empty()


def centre(polygon, dbu):
    box = polygon.bbox()
    return f"({(box.left + box.right) / 2 * dbu:.2f}, {(box.bottom + box.top) / 2 * dbu:.2f})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sailet.checks.rings")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for gds in args.gds:
        cells, faults = ring_faults(gds)
        for fault in faults:
            print(f"FAIL {fault}")
        for name in cells:
            if not any(fault.startswith(f"{name}: ") for fault in faults):
                print(f"PASS {name}: guard rings closed around every device")
        failed |= bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
