# ------------------------------------------------------------------
# magic.py                  Magic 8.3 Tcl writer for drawn cells
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

from sailet import kit


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise kit.KitError(f"empty rectangle {self}")

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


def centred(x, y, width, height=None):
    height = width if height is None else height
    return Rect(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def um(value):
    """A length in um, snapped to the 5 nm grid, as Magic reads it."""
    nm = round(value * 1000 / kit.GRID_NM) * kit.GRID_NM
    return f"{nm / 1000:.3f}um"


# ------------------------------ vias ------------------------------
# Magic draws a via as a contact area; the cuts and their enclosures are
# generated on GDS output, as an array where the area is large.
VIA_SIDE = 0.26


class Script:
    """Collects the Tcl that draws one top cell and writes its GDS."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = [
            f"# {cell}.tcl, written by sailet; do not edit",
            "drc off",
            "snap internal",
            f"cellname rename (UNNAMED) {cell}",
        ]

    def _box(self, rect):
        self.lines.append(f"box {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")

    def paint(self, layer, rect):
        self._box(rect)
        self.lines.append(f"paint {layer}")

    def via(self, lower, x, y):
        """One via from metal `lower` (1 to 4) to the metal above, centred at x, y."""
        if lower not in (1, 2, 3, 4):
            raise kit.KitError(f"no via above metal {lower}")
        self.paint(f"via{lower}", centred(x, y, VIA_SIDE))

    def via_run(self, layer, rect, piece, gap):
        """Via areas of at most `piece` um, `gap` apart, along the longer side of rect.

        Magic's resistance extraction takes one via area as one node, so a
        long area would gather the current of a whole strap at one point.
        """
        along_x = rect.x1 - rect.x0 >= rect.y1 - rect.y0
        start, end = (rect.x0, rect.x1) if along_x else (rect.y0, rect.y1)
        count = max(1, math.ceil((end - start + gap) / (piece + gap) - 1e-9))
        length = (end - start - (count - 1) * gap) / count
        for index in range(count):
            low = start + index * (length + gap)
            high = end if index == count - 1 else low + length
            self.paint(layer, Rect(low, rect.y0, high, rect.y1) if along_x else Rect(rect.x0, low, rect.x1, high))

    def gencell(self, device, instance, x, y, **params):
        self.lines.append(f"box {um(x)} {um(y)} {um(x)} {um(y)}")
        words = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines.append(f"magic::gencell sg13g2::{device} {instance} {words}")

    def port(self, name, layer, rect, index):
        self._box(rect)
        self.lines.append(f"paint {layer}")
        self.lines.append(f"label {name} c {layer}")
        self.lines.append(f"port make {index}")

    def finish(self, gds_path):
        self.lines += [
            "select top cell",
            "expand",
            f"gds write {gds_path}",
            "quit -noprompt",
        ]
        return "\n".join(self.lines) + "\n"
